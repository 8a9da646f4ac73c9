#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?is not set, it must name the flow folder of OpenROAD-flow-scripts}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/ldo_seq/base

# FLOW
# Start clean, so that every figure comes from this run.
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        SEQ_ROOT="$root" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-3}" finish) \
        > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# TIMING, ONE CORNER AT A TIME
time_corner() {
  SEQ_CORNER=$1 SEQ_CHECK=$2 SEQ_LIB=$3 SEQ_SDC=$root/flow/ldo_seq.sdc \
  SEQ_ODB=$results/6_final.odb SEQ_SPEF=$results/6_final.spef \
  SEQ_REPORT=$work/timing_$1.rpt \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/timing_$1.log" 2>&1 || {
      tail -n 20 "$work/timing_$1.log" >&2
      echo "error: timing at the $1 corner failed" >&2
      exit 1
    }
}
time_corner slow max "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
time_corner fast min "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"

# FIGURES
cd "$root"
python3 -m ldo_meas.flow_report "$work"
