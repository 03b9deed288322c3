#!/bin/sh
# stock OpenROAD flow on the demodulator, run in build/flow
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
design=$work/design

rm -rf "$work"
mkdir -p "$design"
cp "$root/flow/config.mk" "$root/flow/constraint.sdc" "$root/rtl/adsm_demod.sv" "$design/"

cores=$(nproc)
[ "$cores" -gt 2 ] && cores=2

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$design/config.mk" \
  WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  exit 1
}
echo "flow_seconds = $(( $(date +%s) - start ))"

# figures
base=sky130hd/adsm_demod/base
FLOW_RESULTS=$work/results/$base FLOW_REPORTS=$work/reports/$base \
  openroad -no_init -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 || {
  tail -n 20 "$work/report.log" >&2
  exit 1
}
grep -E '^[a-z_0-9]+ = ' "$work/report.log"

# activity power from the demodulator testbench's sine record on the routed netlist
record=$root/tests/cases/demod_sine_tt.edges
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
activity=$work/activity
mkdir -p "$activity"
start=$(date +%s)
[ -f "$record" ] || { echo "no activity record $record" >&2; exit 1; }

iverilog -g2012 -o "$activity/rtl.vvp" "$root/tests/bench/adsm_demod_tb.sv" "$root/rtl/adsm_demod.sv"
# the kit's models give only the flip-flops a delay, 1 ns, so the zero-delay clock tree cannot race their data
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$activity/routed.vvp" "$root/tests/bench/adsm_demod_tb.sv" \
  "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$work/results/$base/6_final.v"
vvp -n "$activity/rtl.vvp" +edges="$record" +codes="$activity/rtl.codes" > "$activity/rtl.log" 2>&1

# the vcd of every cell pin runs to several hundred megabytes, so it passes through a fifo
# openroad is bounded in time, as a simulation that never opens the fifo would leave it waiting
mkfifo "$activity/sine.vcd"
vvp -n "$activity/routed.vvp" +edges="$record" +codes="$activity/routed.codes" +vcd="$activity/sine.vcd" \
  > "$activity/routed.log" 2>&1 &
simulation=$!
FLOW_RESULTS=$work/results/$base ACTIVITY_VCD=$activity/sine.vcd \
  timeout 900 openroad -no_init -exit "$root/flow/activity.tcl" > "$activity/power.log" 2>&1 || {
  kill "$simulation" 2>/dev/null
  tail -n 20 "$activity/power.log" >&2
  exit 1
}
wait "$simulation" || { tail -n 20 "$activity/routed.log" >&2; exit 1; }

# the routed netlist must decode the record as the rtl does
[ -s "$activity/routed.codes" ] && cmp -s "$activity/rtl.codes" "$activity/routed.codes" || {
  echo "the routed netlist's codes differ from the rtl's on $record" >&2
  exit 1
}
(cd "$root" && python3 -m adsm.flow_activity "$activity/power.log")
echo "activity_seconds = $(( $(date +%s) - start ))"
