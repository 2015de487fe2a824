#!/bin/sh
# spacp_seq through the stock OpenROAD flow, and the transistor netlist proved equal to the flow's
set -eu

out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
work=$out/flow
design=$work/results/ihp-sg13g2/spacp_seq/base
logs=$work/logs/ihp-sg13g2/spacp_seq/base
reports=$work/reports/ihp-sg13g2/spacp_seq/base

# Tools keep caches and history under HOME, so it is moved into the run folder.
export TMPDIR=/tmp
export HOME=$out/home
export XDG_CACHE_HOME=$HOME/cache
export XDG_RUNTIME_DIR=$HOME/runtime
mkdir -p "$XDG_CACHE_HOME" "$XDG_RUNTIME_DIR"
chmod 700 "$XDG_RUNTIME_DIR"

# run copy
rm -rf "$work"
mkdir -p "$work"
cp rtl/spacp_seq.sv flow/config.mk flow/spacp_seq.sdc "$work"

# flow to the final report, without the GDS
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    "$logs/6_report.log" > "$work/make.log" 2>&1; then
  tail -n 30 "$work/make.log"
  echo "seq_flow: the flow failed, see $work/make.log" >&2
  exit 1
fi
echo "flow took $(($(date +%s) - start)) s"

# the project's netlist, as make seq builds it for cells/spacp_seq.spice
mkdir -p "$out/seq" "$out/equiv"
SEQ_JSON=$out/seq/spacp_seq.json yosys -q -c flow/synth.tcl -l "$out/seq/synth.log"

# equivalence with the flow's synthesis netlist and with its final netlist
for netlist in 1_2_yosys 6_final; do
  if ! SEQ_GOLD=$out/seq/spacp_seq.json SEQ_GATE=$design/$netlist.v SEQ_AIGER=$out/equiv/$netlist.aig \
      yosys -q -c flow/seq_equiv.tcl -l "$out/equiv/$netlist.log" > /dev/null 2>&1; then
    tail -n 5 "$out/equiv/$netlist.log"
    echo "seq_flow: the project netlist is not shown equal to the flow's $netlist.v" >&2
    exit 1
  fi
  echo "project netlist equal to the flow's $netlist.v"
done

python3 flow/flow_figures.py "$logs/5_2_route.log" "$reports/6_finish.rpt" --corners slow fast
