# spacp_seq for the stock flow on ihp-sg13g2, run from a copy beside its RTL and SDC
here := $(dir $(abspath $(DESIGN_CONFIG)))

export DESIGN_NAME = spacp_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(here)spacp_seq.sv
export SDC_FILE = $(here)spacp_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# timed and repaired at both kit corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# The kit's power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
