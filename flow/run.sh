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
