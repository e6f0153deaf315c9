#!/usr/bin/env bash
# Stock ORFS run of beam_state, then routed timing and leakage one corner at a time
set -euo pipefail

out=$(realpath -m "${1:?usage: flow/run_flow.sh RUN_FOLDER}")
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
case "$out/" in
  "$root"/build/?*) ;;
  "$root"/* | "$FLOW_HOME"/*) echo "run_flow: $out is not a run folder of its own under build/ or outside the sources" >&2; exit 2 ;;
esac
mkdir -p "$out"
openroad="$FLOW_HOME/../tools/install/OpenROAD/bin/openroad"
test -x "$openroad" || { echo "run_flow: the flow's openroad is not at $openroad" >&2; exit 1; }

# Every run starts afresh, so no report of an earlier one can be read.
rm -rf "$out/orfs" "$out"/orfs.log "$out"/routed_*.rpt "$out"/routed_*.log

# A make above us must not hand its own variables to the flow.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

# stock flow, all of its output under the run folder
cd "$out"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$out/orfs" NUM_CORES=2 finish > "$out/orfs.log" 2>&1 \
  || { tail -n 40 "$out/orfs.log" >&2; echo "run_flow: the stock flow failed, see $out/orfs.log" >&2; exit 1; }

# routed timing, one corner loaded at a time, and idle leakage at typical
results="$out/orfs/results/ihp-sg13g2/beam_state/base"
libs="$FLOW_HOME/platforms/ihp-sg13g2/lib"
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C typ:sg13g2_stdcell_typ_1p20V_25C; do
  name=${corner%%:*}
  ROUTED_ODB="$results/6_final.odb" ROUTED_SPEF="$results/6_final.spef" SDC="$root/flow/beam_state.sdc" \
    LIBERTY="$libs/${corner#*:}.lib" REPORT="$out/routed_$name.rpt" \
    "$openroad" -no_init -no_splash -threads 2 -exit "$root/flow/routed_timing.tcl" > "$out/routed_$name.log" 2>&1 \
    || { tail -n 20 "$out/routed_$name.log" >&2; echo "run_flow: routed timing failed at $name" >&2; exit 1; }
done
