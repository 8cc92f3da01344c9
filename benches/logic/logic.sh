#!/usr/bin/env bash
# The calibration logic in the loop with the real-number model, in Icarus (no corner bears on it),
# at the typical parameters of tests/cases/logic_tt.par. Prints failures = N; exits non-zero if
# Icarus cannot build or run it, or prints no figure.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
make -s -C "$root" build/rtl/logic_tb.vvp
vvp -n "$root/build/rtl/logic_tb.vvp" +params="$root/tests/cases/logic_tt.par" | tee "$out/logic_tb.log"
grep -q '^failures = [0-9]*$' "$out/logic_tb.log"
