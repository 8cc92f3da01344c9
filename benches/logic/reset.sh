#!/usr/bin/env bash
# The logic's reset test in Icarus (no corner bears on it). Prints unknown_outputs = N; exits
# non-zero if Icarus cannot build or run it, or prints no figure.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
iverilog -g2012 -o "$out/reset_tb.vvp" "$root/rtl/wicfilt_cal.sv" "$root/benches/logic/reset_tb.sv"
vvp -n "$out/reset_tb.vvp" | tee "$out/reset_tb.log"
grep -q '^unknown_outputs = [0-9]*$' "$out/reset_tb.log"
