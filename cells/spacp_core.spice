* spacp_core: every analog block of the macro, without the sequencer
.include spacp_cp.spice

* vcp is the pump output and vctrl the filter's C2 node; the macro joins them, and a bench may put
* an ammeter between them to read the charge into the filter
.subckt spacp_core ref fb pfd_en bias_en bias_kick buf_en preset_en ibias vcp vctrl vdda vddd vss
xpfd ref fb pfd_en up dn vdda vddd vss spacp_pfd
xcp up dn vcp iref_p iref_n vcasp vcasn ibuf_p ibuf_n buf_en vdda vss spacp_cp
xbias ibias bias_en bias_kick iref_p iref_n vcasp vcasn ibuf_p ibuf_n vdda vss spacp_bias
xlf vctrl vc1 vss spacp_lf
xpreset vctrl vc1 preset_en vdda vss spacp_preset

* wire loads, 0.2 fF per um of route
cw_up up vss 4f
cw_dn dn vss 4f
cw_irefp iref_p vss 6f
cw_irefn iref_n vss 6f
cw_vcasp vcasp vss 6f
cw_vcasn vcasn vss 6f
cw_ibufp ibuf_p vss 8f
cw_ibufn ibuf_n vss 8f
cw_vcp vcp vss 10f
cw_vctrl vctrl vss 20f
cw_vc1 vc1 vss 30f
.ends spacp_core
