#!/usr/bin/env bash
# Search logic through the stock flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/mppt/base
export TMPDIR=/tmp
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow} PDK_ROOT=${PDK_ROOT:-/opt/pdk}
test -f "$FLOW_HOME/Makefile" || { echo "error: no OpenROAD flow at $FLOW_HOME"; exit 1; }

# start clean, so that a failed step leaves no report of an older run behind
rm -rf "$work"
mkdir -p "$work"

# synthesis to route
echo "== flow: synthesis to route in $work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
  2>&1 | tee flow.log

# slack with one corner's Liberty at a time
for corner in slow fast; do
  echo "== flow: slack at the $corner corner"
  CORNER=$corner openroad -no_init -exit "$root/flow/slack.tcl" 2>&1 | tee "slack_$corner.log"
done

# switching activity of one search and its hold
echo "== flow: gate-level search for switching activity"
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -I "$root/tb" -DFUNCTIONAL -DUNIT_DELAY=#1 -o mppt_gates.vvp \
  "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$results/6_final.v" "$root/tb/mppt_power_tb.sv"
vvp -n mppt_gates.vvp +vcd=mppt_search.vcd | tee gates.log

# The kit has no typical Liberty at 1.40 V: the slow one at 1.40 V and the typical one at
# 1.80 V are both reported, and benches/logic_share.py scales them to VLOG.
for liberty in ss_n40C_1v40 tt_025C_1v80 tt_100C_1v80; do
  echo "== flow: power at $liberty"
  LIBERTY=$liberty openroad -no_init -exit "$root/flow/power.tcl" 2>&1 | tee "power_$liberty.log"
done

echo "== flow: done"
python3 "$root/benches/flow_report.py" "$work"
