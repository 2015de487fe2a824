* spacp_buf: unity-gain buffer that holds the pump's dump node at vctrl

.subckt spacp_buf vctrl dump ibuf_p ibuf_n buf_en vdda vss

* enable into the vdda domain
* A plain inverter is enough. With vddd 0.24 V below vdda its PMOS only leaks a little and en_b still reads low.
XMinv1p en_b buf_en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMinv1n en_b buf_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMinv2p en en_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMinv2n en en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* references
* Each 10 uA reference runs through a resistor above its diode, so the pin itself is the cascode gate.
* The drop (0.2 V NMOS side, 0.16 V PMOS side) sets the Vds of the current devices under the cascodes.
* gm/ID 16 at L 1u, 0.14 V saturation at tt and 0.17 V at 105 C
XMnref nbias nbias vss vss sg13_lv_nmos w=6.4u l=1u ng=1 as=1.92p ad=1.92p ps=13.4u pd=13.4u
XRn ibuf_p nbias vss rppd w=0.5u l=35u
* gm/ID 12 at L 1u, half the NMOS current density
XMpref pbias pbias vdda vdda sg13_lv_pmos w=12.8u l=1u ng=2 as=3.84p ad=3.84p ps=26.2u pd=26.2u
XRp pbias ibuf_n vss rppd w=0.5u l=31u

* NMOS input pair, 30 uA tail
* tail: 3x the reference at the same density
XMtail_n tail_n_switch nbias vss vss sg13_lv_nmos w=19.2u l=1u ng=3 as=5.8p ad=5.8p ps=39u pd=39u
* switch: 5 mV at 30 uA, and the short off device in this path at power-down
XMtail_n_en tail_n en tail_n_switch vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* gm/ID 24 at tt and 19 at 105 C. Wide to keep Vgs low for the 0.4 V end of the range.
XMin_n_plus fold_top_left vctrl tail_n vss sg13_lv_nmos w=24u l=0.5u ng=4 as=7.2p ad=7.2p ps=48.6u pd=48.6u
XMin_n_minus fold_top_right dump tail_n vss sg13_lv_nmos w=24u l=0.5u ng=4 as=7.2p ad=7.2p ps=48.6u pd=48.6u

* PMOS input pair, 30 uA tail
XMtail_p_en tail_p_switch en_b vdda vdda sg13_lv_pmos w=16u l=0.13u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XMtail_p tail_p pbias tail_p_switch vdda sg13_lv_pmos w=38.4u l=1u ng=6 as=11.5p ad=11.5p ps=77.4u pd=77.4u
* gm/ID 23 at tt. Fingers of 8u, because single wide fingers read 0.1 V more Vth in the model.
XMin_p_plus fold_bottom_left vctrl tail_p vdda sg13_lv_pmos w=64u l=0.5u ng=8 as=19.2p ad=19.2p ps=128.6u pd=128.6u
XMin_p_minus fold_bottom_right dump tail_p vdda sg13_lv_pmos w=64u l=0.5u ng=8 as=19.2p ad=19.2p ps=128.6u pd=128.6u

* PMOS cascode mirror
* 15 to 45 uA, highest at vctrl 0.7 V where only the NMOS pair conducts.
* gm/ID 13 at 105 C and 36 uA. The mirror pole stays above 150 MHz.
XMtop_left fold_top_left mirror vdda vdda sg13_lv_pmos w=48u l=0.5u ng=6 as=14.4p ad=14.4p ps=96.6u pd=96.6u
XMtop_right fold_top_right mirror vdda vdda sg13_lv_pmos w=48u l=0.5u ng=6 as=14.4p ad=14.4p ps=96.6u pd=96.6u
* gm/ID 15 to 22, so the 0.38 V above dump at 1.08 V and vctrl 0.7 V covers both devices
XMcas_p_left mirror ibuf_n fold_top_left vdda sg13_lv_pmos w=48u l=0.5u ng=6 as=14.4p ad=14.4p ps=96.6u pd=96.6u
XMcas_p_right dump ibuf_n fold_top_right vdda sg13_lv_pmos w=48u l=0.5u ng=6 as=14.4p ad=14.4p ps=96.6u pd=96.6u

* NMOS cascodes and sinks
* gm/ID 18 to 22, low Vgs so the sink keeps 0.2 V under it
XMcas_n_left mirror ibuf_p fold_bottom_left vss sg13_lv_nmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XMcas_n_right dump ibuf_p fold_bottom_right vss sg13_lv_nmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u
* 30 uA each, 3x the reference
XMsink_left fold_bottom_left nbias sink_source vss sg13_lv_nmos w=19.2u l=1u ng=3 as=5.8p ad=5.8p ps=39u pd=39u
XMsink_right fold_bottom_right nbias sink_source vss sg13_lv_nmos w=19.2u l=1u ng=3 as=5.8p ad=5.8p ps=39u pd=39u
* In power-down the mirror node is pulled to vdda, and without this switch the long sinks and cascodes leak 0.2 uA at ff_hot.
XMsink_en sink_source en vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u

* power-down clamps
XMoff_nbias nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMoff_cas_n ibuf_p en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMoff_pbias pbias en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMoff_cas_p ibuf_n en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMoff_mirror mirror en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends spacp_buf
