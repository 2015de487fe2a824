# spacp_seq timing, ref at 156.25 MHz
current_design spacp_seq

create_clock -name ref -period 6.4 [get_ports ref]

# 5% on every delay, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pin drivers and the analog blocks' gate and route loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# pd is asynchronous. Its rise clears every flop directly and its fall reaches the core
# only through the two-flop synchroniser, so no path from pd is timed.
set_false_path -from [get_ports pd]

# The analog blocks act on an enable at the next rising ref edge at the earliest.
# pfd_en leaves on a falling edge, so it gets half a period.
set_output_delay 0 -clock ref [all_outputs]
