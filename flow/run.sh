#!/bin/sh
# The detection logic through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME,
# platform ihp-sg13g2; flow/config.mk), then its figures (python3 -m wur.flow).
#   flow/run.sh [OUT_DIR]     default build/flow; every result, log, report and object lands there
# Exits non-zero when the flow fails, when a report it reads is missing or when a figure can't be read.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
mkdir -p "$out"
out=$(cd "$out" && pwd)
# a fresh run each time: the flow's make would otherwise keep stale steps of an older RTL or SDC
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

# the stock flow, RTL to the final layout and its reports (make's 'finish'); its log in OUT_DIR/flow.log
status=0
/usr/bin/time -f 'flow_time: %e s wall, %U s user, %S s system' -o "$out/flow_time.txt" \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" finish \
  >"$out/flow.log" 2>&1 || status=$?
cat "$out/flow_time.txt"
if [ "$status" -ne 0 ]; then
  tail -n 40 "$out/flow.log"
  echo "run.sh: the flow failed (exit $status); its log: $out/flow.log" >&2
  exit 1
fi

# DVDD power at the typical corner, listening at rest: the synthesised netlist simulated in Icarus
# (flow/activity_tb.v) gives the switching activity, flow/power.tcl reads it on the final design
res="$out/results/ihp-sg13g2/wur_logic/base"
iverilog -g2012 -DVCD="\"$out/activity.vcd\"" -o "$out/activity.vvp" "$root/flow/activity_tb.v" \
  "$res/1_2_yosys.v" "$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v" \
  >"$out/activity.log" 2>&1 || { cat "$out/activity.log"; echo "run.sh: activity bench didn't compile" >&2; exit 1; }
vvp -n "$out/activity.vvp" >>"$out/activity.log" 2>&1 || { cat "$out/activity.log"; echo "run.sh: activity bench failed" >&2; exit 1; }
FLOW_RESULTS="$res" ACTIVITY_VCD="$out/activity.vcd" POWER_RPT="$out/power_typ.rpt" \
  TYP_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib" \
  openroad -no_init -no_splash -exit "$root/flow/power.tcl" >"$out/power.log" 2>&1 \
  || { tail -n 20 "$out/power.log"; echo "run.sh: power estimate failed" >&2; exit 1; }
rm -f "$out/activity.vcd"

# the figures, one "name = number" a line; non-zero on a missing or garbled report
cd "$root"
python3 -m wur.flow "$out"
