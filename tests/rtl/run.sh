#!/bin/sh
# Runs the detection logic's Icarus benches: the self-checking stream bench
# and the reset test from all-X. Prints "failures = N", "checked = N",
# "reset_unknowns = N" and "reset_decode_errors = N" (the rows judge them);
# exits non-zero when a step fails or a figure is missing, so that a bench
# which could not run never reads as a pass. With --strict it also exits
# non-zero when a figure is not zero (make rtl_test).
# Usage: tests/rtl/run.sh [--strict] [BUILD_DIR]   (from anywhere; default build/rtl)
set -eu
strict=0
if [ "${1:-}" = "--strict" ]; then strict=1; shift; fi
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
[ -n "$f" ] && [ -n "$c" ] && [ -n "$u" ] && [ -n "$d" ] && [ "$c" -gt 0 ] || exit 1
[ "$strict" = 0 ] || { [ "$f" = 0 ] && [ "$u" = 0 ] && [ "$d" = 0 ]; }
