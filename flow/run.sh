#!/usr/bin/env bash
# The sequencer through the kit's stock OpenROAD flow (sky130hd), then timed at the slow and fast
# Liberty corners and its power at typical: prints violations, setup_slack_ns, hold_slack_ns (the
# worst of slow and fast), area_um2, core_area_um2, die_area_um2 and power_uw (flow/report.py). Works in build/flow/ (or
# FLOW_RUN); exits non-zero, printing no figure, when the flow, a timing run or a report fails.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
run="${FLOW_RUN:-$root/build/flow}"
: "${FLOW_HOME:?FLOW_HOME is not set (the stock flow, /opt/orfs/flow)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export TMPDIR=/tmp   # Yosys's abc hangs where TMPDIR is long

# a fresh run folder with run-time copies of the sources
rm -rf "$run"
mkdir -p "$run/src"
cp "$root/flow/config.mk" "$run/config.mk"
cp "$root/flow/rasqfe_seq.sdc" "$root/rtl/rasqfe_seq.sv" "$run/src/"
export FLOW_RUN="$run"

cd "$run"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$run/config.mk" WORK_HOME="$run" \
        FLOW_HOME="$FLOW_HOME" NUM_CORES=2 > "$run/flow.log" 2>&1; then
  echo "flow: the stock flow failed (see $run/flow.log)" >&2
  tail -n 20 "$run/flow.log" >&2
  exit 1
fi
echo "flow: stock flow done in $(( $(date +%s) - start )) s" >&2

res="$run/results/sky130hd/rasqfe_seq/base"
rep="$run/reports/sky130hd/rasqfe_seq/base"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
# one Liberty corner loaded at a time
for c in slow:ss_100C_1v60 fast:ff_n40C_1v95 typical:tt_025C_1v80; do
  name=${c%%:*}
  if ! CORNER="$name" LIB="$lib/sky130_fd_sc_hd__${c#*:}.lib" ODB="$res/6_final.odb" \
       SPEF="$res/6_final.spef" SDC="$root/flow/rasqfe_seq.sdc" OUT="$run/sta_$name.rpt" \
       openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$run/sta_$name.log" 2>&1; then
    echo "flow: timing at the $name corner failed (see $run/sta_$name.log)" >&2
    exit 1
  fi
done

python3 "$root/flow/report.py" --route "$run/logs/sky130hd/rasqfe_seq/base/5_2_route.json" \
  --slow "$run/sta_slow.rpt" --fast "$run/sta_fast.rpt" --typical "$run/sta_typical.rpt" \
  --power "$run/sta_typical.rpt.power"
