# Sequential equivalence of the project's sequencer netlist and one of the flow's (yosys -c)
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set here [file dirname [file normalize [info script]]]
set gold $::env(SEQ_GOLD)
set gate $::env(SEQ_GATE)
set aiger $::env(SEQ_AIGER)

foreach file [list $gold $gate] {
  if {![file exists $file]} { error "no netlist $file" }
}

# both netlists, with the kit cells' functions
read_json $gold
delete =A:blackbox
yosys rename spacp_seq gold
read_verilog $gate
yosys rename spacp_seq gate
read_liberty -ignore_miss_func $liberty
setattr -mod -unset top gold gate
hierarchy -check
flatten gold gate

# Every flop samples on a global step when its own clock has risen since the last one, and
# its output moves one step later. The gated clocks and the negative-edge release flop then
# stay what they are, and no loop through a clock gate appears.
dfflegalize -cell {$_DFFSR_PPP_} x gold gate
techmap -map $here/ff_unit_delay.v gold gate

read_verilog -formal $here/seq_miter.v
hierarchy -check -top seq_miter
yosys proc
flatten
techmap
opt -fast
aigmap
opt_clean
write_aiger -zinit $aiger

# ABC's property-directed reachability proves or refutes, and never gives up quietly
set answer [exec yosys-abc -c "read_aiger $aiger; pdr" 2>@1]
log $answer
if {![regexp -line {^Property proved\.} $answer]} {
  error "netlists differ or the proof did not close: $gold against $gate"
}
log "equivalent: $gold and $gate"
