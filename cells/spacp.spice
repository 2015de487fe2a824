* spacp: detector, charge pump, loop filter and wake-up sequencer
.include spacp_core.spice

.subckt spacp ref fb pd ibias vctrl ready vdda vddd vss
xseq ref pd bias_en bias_kick buf_en preset_en pfd_en ready vddd vss spacp_seq
xcore ref fb pfd_en bias_en bias_kick buf_en preset_en ibias vctrl vctrl vdda vddd vss spacp_core

* wire loads from the sequencer, 0.2 fF per um of route
cw_biasen bias_en vss 20f
cw_biaskick bias_kick vss 20f
cw_bufen buf_en vss 16f
cw_preseten preset_en vss 16f
cw_pfden pfd_en vss 10f
.ends spacp
