* spacp_preset: rail-switched dividers that park vctrl and vc1 at 0.458 vdda

.subckt spacp_preset vctrl vc1 preset_en vdda vss

* gate drive on vdda
* preset_en comes from vddd. With vddd 0.24 V below vdda the first inverter's PMOS leaks a little while preset is on, which is harmless.
XMinv1p preset_b preset_en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMinv1n preset_b preset_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* NMOS switch gates, pass gate then inverter
* At release both switch sets must open together, because for each 100 ps that one set leads, C1 steps
* by about 6 mV through the other half of its divider. The always-on pass gate stands in for the first
* inverter of the PMOS path, so both paths see two stages. About 5 mV of step is left, most of it the
* PMOS switches' channel charge.
XMpassn preset_b vdda preset_bd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMpassp preset_b vss preset_bd vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMinv2p preset preset_bd vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMinv2n preset preset_bd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* PMOS switch gates, two inverters
XMinv3p preset_pb preset_b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMinv3n preset_pb preset_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 16u, for 190 um of PMOS switch gate
XMinv4p preset_p preset_pb vdda vdda sg13_lv_pmos w=16u l=0.13u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMinv4n preset_p preset_pb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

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
