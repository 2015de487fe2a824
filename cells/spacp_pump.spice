* spacp_pump: cascoded current-steering charge pump, 100 uA each way

.subckt spacp_pump up dn vctrl dump iref_p iref_n vcasp vcasn vdda vss

* PMOS mirror, 1:10
* The reference and the current device use the same 8 um finger, so the 2 + 20 fingers
* can be interdigitated in common centroid (C5 R C10 R C5).
* gm/ID 10 at L 2u, 0.4 % sigma on the reference
xpref  pref_s iref_p vdda vdda sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=17.2u pd=17.2u
xpsrc  pshare iref_p vdda vdda sg13_lv_pmos w=160u l=2u ng=20 as=48p ad=48p ps=172u pd=172u
* reference cascode, one finger of the steering cascodes
xprefc iref_p vcasp pref_s vdda sg13_lv_pmos w=1.6u l=0.2u as=0.48p ad=0.48p ps=2.2u pd=2.2u

* PMOS steering cascodes
* 16u rather than 24u, because the gates must swing fully inside the shortest reset pulse
* and every cycle their gate charge lands on vcasp.
xpout  vctrl gate_pout pshare vdda sg13_lv_pmos w=16u l=0.2u ng=10 as=4.8p ad=4.8p ps=20u pd=20u
xpidle dump gate_pidle pshare vdda sg13_lv_pmos w=16u l=0.2u ng=10 as=4.8p ad=4.8p ps=20u pd=20u

* NMOS mirror, 1:10
* 5 um fingers, 2 + 20, same common-centroid pattern as the PMOS mirror.
* gm/ID 10 at L 6u, 0.5 % sigma on the reference
xnref  nref_s iref_n vss vss sg13_lv_nmos w=10u l=6u ng=2 as=3p ad=3p ps=11.2u pd=11.2u
xnsrc  nshare iref_n vss vss sg13_lv_nmos w=100u l=6u ng=20 as=30p ad=30p ps=112u pd=112u
* reference cascode, one finger of the steering cascodes
xnrefc iref_n vcasn nref_s vss sg13_lv_nmos w=1.2u l=0.4u as=0.36p ad=0.36p ps=1.8u pd=1.8u

* NMOS steering cascodes
* L 0.4u, because at L 0.3u the sink current moved 4.5 % over vctrl 0.4 to 0.7 V at ss_cold.
* 12u rather than 24u, to halve the gate charge that the drivers move.
xnout  vctrl gate_nout nshare vss sg13_lv_nmos w=12u l=0.4u ng=10 as=3.6p ad=3.6p ps=15u pd=15u
xnidle dump gate_nidle nshare vss sg13_lv_nmos w=12u l=0.4u ng=10 as=3.6p ad=3.6p ps=15u pd=15u

* up drivers
* The output gate moves one stage ahead of the idle gate on both edges, and the
* dn side keeps the same order.
xu1n up_1 up vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xu1p up_1 up vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xu2n up_2 up_1 vss vss sg13_lv_nmos w=5u l=0.13u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xu2p up_2 up_1 vdda vdda sg13_lv_pmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
xu3n up_3 up_2 vss vss sg13_lv_nmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xu3p up_3 up_2 vdda vdda sg13_lv_pmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u

* PMOS cascode gates, inverters between vdda and vcasp
* Strong to vcasp and weak to vdda, since about 0.3 V above vcasp already turns a cascode off.
xpon gate_pout up_2 vcasp vss sg13_lv_nmos w=14u l=0.13u as=4.2p ad=4.2p ps=28.6u pd=28.6u
xpoff gate_pout up_2 vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpion gate_pidle up_3 vcasp vss sg13_lv_nmos w=14u l=0.13u as=4.2p ad=4.2p ps=28.6u pd=28.6u
xpioff gate_pidle up_3 vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* dn drivers
xd1n dn_1 dn vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xd1p dn_1 dn vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xd2n dn_2 dn_1 vss vss sg13_lv_nmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
xd2p dn_2 dn_1 vdda vdda sg13_lv_pmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xd3n dn_3 dn_2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xd3p dn_3 dn_2 vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* NMOS cascode gates, inverters between vcasn and noff
* The PMOS pull-ups sit in their own well at vcasn, because with the well at vdda
* the body effect left them almost off with their source at vcasn. The NMOS beside
* each one is driven a stage later, so it never fights the pull-down.
xnon gate_nout dn_1 vcasn vcasn sg13_lv_pmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
xnonn gate_nout dn_2 vcasn vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnoff gate_nout dn_1 noff vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnion gate_nidle dn_2 vcasn vcasn sg13_lv_pmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
xnionn gate_nidle dn_3 vcasn vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnioff gate_nidle dn_2 noff vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* NMOS cascode off level
* The gates are pulled down to noff rather than vss. noff is a wide diode run below
* threshold at 1 uA, 0.11 V (ff_hot) to 0.26 V idle and about 0.3 V while switching, so
* the on-edge reaches the cascode threshold sooner.
* When dump sags (up held on in DC), nshare falls to 0.07 V and the off cascode then
* leaks 0.2 to 0.5 uA from vctrl.
xnclamp noff noff vss vss sg13_lv_nmos w=32u l=0.13u as=9.6p ad=9.6p ps=64.6u pd=64.6u
xnbias noff iref_p vdda vdda sg13_lv_pmos w=1.6u l=2u as=0.48p ad=0.48p ps=3.8u pd=3.8u
xcnoff noff vss cap_cmim w=26u l=26u

.ends spacp_pump
