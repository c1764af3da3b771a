#!/bin/sh
# Runs the detection logic's Icarus benches: the self-checking stream bench
# and the reset test from all-X. Prints "failures = N", "checked = N" and
# "reset_unknowns = N"; exits non-zero when any is not zero or a step fails.
# Usage: tests/rtl/run.sh [BUILD_DIR]   (from anywhere; default build/rtl)
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=${1:-$root/build/rtl}
mkdir -p "$out"
# the list names streams; the bench gets their paths
cases="$root/tests/cases"
sed -e '/^#/d' -e '/^$/d' -e "s|^\(.*\)$|$cases/logic_streams/\1.stream|" "$cases/logic_streams.list" > "$out/streams.paths"

iverilog -g2012 -o "$out/tb_wur_logic.vvp" "$root/rtl/wur_logic.sv" "$here/tb_wur_logic.sv"
iverilog -g2012 -o "$out/tb_wur_logic_reset.vvp" "$root/rtl/wur_logic.sv" "$here/tb_wur_logic_reset.sv"

vvp -n "$out/tb_wur_logic.vvp" +list="$out/streams.paths" > "$out/logic_bench.log"
vvp -n "$out/tb_wur_logic_reset.vvp" > "$out/logic_reset.log"

grep -E '^FAIL' "$out/logic_bench.log" || true
f=$(sed -n 's/^failures = //p' "$out/logic_bench.log")
c=$(sed -n 's/^checked = //p' "$out/logic_bench.log")
u=$(sed -n 's/^reset_unknowns = //p' "$out/logic_reset.log")
d=$(sed -n 's/^reset_decode_errors = //p' "$out/logic_reset.log")
# a missing figure is a failed check
echo "failures = ${f:-1}"
echo "checked = ${c:-0}"
echo "reset_unknowns = ${u:-1}"
echo "reset_decode_errors = ${d:-1}"
[ "${f:-1}" = 0 ] && [ "${u:-1}" = 0 ] && [ "${d:-1}" = 0 ] && [ "${c:-0}" -gt 0 ]
