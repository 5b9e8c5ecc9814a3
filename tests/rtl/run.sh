#!/bin/sh
# unit test of rtl/polrail_tm.sv; exits non-zero on any failure
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/rtl"
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/tb_polrail_tm.vvp" \
    "$root/rtl/polrail_tm.sv" "$root/tests/rtl/tb_polrail_tm.sv"
vvp -n "$out/tb_polrail_tm.vvp"
