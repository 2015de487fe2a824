* spacp_preset: rail-switched dividers that park vctrl and vc1 at 0.458 vdda

.subckt spacp_preset vctrl vc1 preset_en vdda vss

* gate drive on vdda
* preset_en comes from vddd. With vddd 0.24 V below vdda the first inverter's PMOS leaks a little while preset is on, which is harmless.
XMinv1p preset_b preset_en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMinv1n preset_b preset_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMinv2p preset preset_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMinv2n preset preset_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMinv3p preset_p preset vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMinv3n preset_p preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* vc1 divider, 223 Ohm Thevenin and 1.3 mA at tt
* The PMOS switch is drawn at L 0.3u because at ff_hot it leaks about half as much as a minimum-length one of the same on-resistance.
* Its off leakage into vc1 then roughly cancels the NMOS switch's leakage out of it.
XMc1_up c1_top preset_p vdda vdda sg13_lv_pmos w=160u l=0.3u ng=16 as=48p ad=48p ps=320u pd=320u
XRc1_top c1_top vc1 vss rppd w=10u l=17.4u
XRc1_bot vc1 c1_bot vss rppd w=10u l=15u
XMc1_dn c1_bot preset vss vss sg13_lv_nmos w=36u l=0.13u ng=4 as=10.8p ad=10.8p ps=72.6u pd=72.6u

* vctrl divider, 2.5 kOhm Thevenin
XMc2_up c2_top preset_p vdda vdda sg13_lv_pmos w=32u l=0.3u ng=4 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XRc2_top c2_top vctrl vss rppd w=2u l=40.5u
XRc2_bot vctrl c2_bot vss rppd w=2u l=34.4u
XMc2_dn c2_bot preset vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
.ends spacp_preset
