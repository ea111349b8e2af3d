#!/bin/sh
# runs the tm_decode testbench in Icarus; prints failures and unknown_outputs
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
build="$root/build/rtl"
mkdir -p "$build"

iverilog -g2012 -o "$build/tm_decode_tb.vvp" "$root/rtl/tm_decode.sv" "$root/tb/tm_decode_tb.sv"
vvp -n "$build/tm_decode_tb.vvp" > "$build/tm_decode_tb.log"

failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$build/tm_decode_tb.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$build/tm_decode_tb.log")
if [ -z "$failures" ] || [ -z "$unknown" ]; then
    echo "error: the testbench printed no result" >&2
    exit 1
fi
grep -v -e " = " -e "\$finish" "$build/tm_decode_tb.log" >&2 || true
echo "failures = $failures"
echo "unknown_outputs = $unknown"
