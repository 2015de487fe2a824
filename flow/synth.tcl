# spacp_seq to sg13g2 standard cells, typical corner (yosys -c flow/synth.tcl)
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output [expr {[info exists ::env(SEQ_JSON)] ? $::env(SEQ_JSON) : "build/spacp_seq.json"}]

read_liberty -lib $liberty
read_slang rtl/spacp_seq.sv
hierarchy -check -top spacp_seq
synth -top spacp_seq -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty

# abc leaves one reset gate per flop
opt_merge -share_all
opt_clean -purge

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
stat -liberty $liberty
file mkdir [file dirname $output]
write_json $output
