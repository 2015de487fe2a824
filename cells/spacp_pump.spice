* spacp_pump: cascoded current-steering charge pump, 100 uA each way

.subckt spacp_pump up dn vctrl dump iref_p iref_n vcasp vcasn vdda vss

* PMOS mirror, 1:10
* The reference and the current device use the same 8 um finger, so the 2 + 20 fingers
* can be interdigitated in common centroid (C10 R2 C10 as drawn, the reference's two fingers sharing one drain).
* gm/ID 10 at L 2u, 0.4 % sigma on the reference
xpref  pref_s iref_p vdda vdda sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=17.2u pd=17.2u
xpsrc  pshare iref_p vdda vdda sg13_lv_pmos w=160u l=2u ng=20 as=48p ad=48p ps=172u pd=172u
* reference cascode, one finger of the steering cascodes
xprefc iref_p vcasp pref_s vdda sg13_lv_pmos w=1.6u l=0.2u as=0.48p ad=0.48p ps=2.2u pd=2.2u

* PMOS steering cascodes
xpout  vctrl gate_pout pshare vdda sg13_lv_pmos w=16u l=0.2u ng=10 as=4.8p ad=4.8p ps=20u pd=20u
xpidle dump gate_pidle pshare vdda sg13_lv_pmos w=16u l=0.2u ng=10 as=4.8p ad=4.8p ps=20u pd=20u

* NMOS mirror, 1:2.5 from 40 uA
* 5 um fingers, 8 + 20, in common centroid like the PMOS mirror. Eight reference fingers
* cut the variance that a 1:10 reference put on the down current by four.
xnref  nref_s iref_n vss vss sg13_lv_nmos w=40u l=6u ng=8 as=12p ad=12p ps=44.8u pd=44.8u
xnsrc  nshare iref_n vss vss sg13_lv_nmos w=100u l=6u ng=20 as=30p ad=30p ps=112u pd=112u
* reference cascode, four fingers of the steering cascodes
xnrefc iref_n vcasn nref_s vss sg13_lv_nmos w=4.8u l=0.4u ng=4 as=1.44p ad=1.44p ps=7.2u pd=7.2u

* NMOS steering cascodes
* L 0.4u, because at L 0.3u the sink current moved 4.5 % over vctrl 0.4 to 0.7 V at ss_cold.
xnout  vctrl gate_nout nshare vss sg13_lv_nmos w=12u l=0.4u ng=10 as=3.6p ad=3.6p ps=15u pd=15u
xnidle dump gate_nidle nshare vss sg13_lv_nmos w=12u l=0.4u ng=10 as=3.6p ad=3.6p ps=15u pd=15u

* cascode off levels
* voffp sits one level-diode drop above vcasp and voffn one below vcasn. Each level diode
* carries a fixed 20 uA that ends in its bias net, so the gate charge that the drivers move from
* the off level to the bias level only changes the diode current, and the bias net's own current
* does not move with switching. The bias block takes the extra 20 uA out of vcasp and puts
* it into vcasn. The diodes run at three times the cascodes' current density, so an off
* cascode's gate sits at or past its source voltage.
xpoffs voffp iref_p vdda vdda sg13_lv_pmos w=32u l=2u ng=4 as=9.6p ad=9.6p ps=34.4u pd=34.4u
xpoffd vcasp vcasp voffp vdda sg13_lv_pmos w=1u l=0.2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* holds the level while the two gates of a side swap
xcpoff voffp vcasp cap_cmim w=26u l=26u
xnoffd vcasn vcasn voffn vss sg13_lv_nmos w=0.8u l=0.4u as=0.24p ad=0.24p ps=2.2u pd=2.2u
xnoffs voffn iref_n vss vss sg13_lv_nmos w=20u l=6u ng=4 as=6p ad=6p ps=22.4u pd=22.4u
xcnoff voffn vcasn cap_cmim w=26u l=26u

* phase splitters, the same for up and dn
* t is the input delayed by two inverters and f its complement through one inverter and a
* pass gate. The weak cross-coupled pair pulls their crossings together.
* The widths are twice those of the first design, because the drawn wiring puts 25 to 35 fF on
* each splitter net, and at the first widths the down side steered 11 ps late at tt (38 ps at
* ss_cold) and never settled within the reset overlap.
xu1n up_f1 up vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xu1p up_f1 up vdda vdda sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xu2n up_t up_f1 vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xu2p up_t up_f1 vdda vdda sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xutn up_f vdda up_f1 vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xutp up_f vss up_f1 vdda sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xuxn1 up_f up_t vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xuxp1 up_f up_t vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xuxn2 up_t up_f vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xuxp2 up_t up_f vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

xd1n dn_f1 dn vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xd1p dn_f1 dn vdda vdda sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xd2n dn_t dn_f1 vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xd2p dn_t dn_f1 vdda vdda sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xdtn dn_f vdda dn_f1 vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xdtp dn_f vss dn_f1 vdda sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xdxn1 dn_f dn_t vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdxp1 dn_f dn_t vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xdxn2 dn_t dn_f vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdxp2 dn_t dn_f vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* PMOS cascode gates, inverters between vcasp and voffp
* The on devices are weak so that the up side steers with the slower dn side. The off devices
* are 5u, because wider ones kicked the gate 0.1 V past vcasp at the end of each pulse and
* the up current ended the overlap at up to 240 uA.
xpon   gate_pout  up_t vcasp vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpoff  gate_pout  up_t voffp voffp sg13_lv_pmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xpion  gate_pidle up_f vcasp vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpioff gate_pidle up_f voffp voffp sg13_lv_pmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u

* NMOS cascode gates, inverters between voffn and vcasn
* The PMOS on devices sit in their own well at vcasn. The NMOS beside each one closes the
* last part of the swing at the fast corners, where the PMOS alone left the down current
* still rising at the end of the overlap.
xnon   gate_nout  dn_f vcasn vcasn sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xnoff  gate_nout  dn_f voffn vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnion  gate_nidle dn_t vcasn vcasn sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xnioff gate_nidle dn_t voffn vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnonn  gate_nout  dn_t vcasn vss sg13_lv_nmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnionn gate_nidle dn_f vcasn vss sg13_lv_nmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u

.ends spacp_pump
