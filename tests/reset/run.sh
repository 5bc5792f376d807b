#!/bin/sh
# The reset test: the start-up logic in Icarus (iverilog -g2012), every output checked for x or z
# after reset, in the run's own folder ($SIGNOFF_DIR, else build/reset). Prints one line an output
# and scenario and `unknown_outputs = N`; exits non-zero if it can't build, run or finish.
set -eu
root=$(pwd)
out=${SIGNOFF_DIR:-build/reset}
mkdir -p "$out"
cd "$out"
iverilog -g2012 -Wall -o reset_tb.vvp -s reset_tb "$root/rtl/goatrim_ctrl.sv" \
  "$root/tests/reset/reset_tb.sv" > iverilog.log 2>&1 || { cat iverilog.log; exit 1; }
vvp -n reset_tb.vvp > tb.log 2>&1 \
  || { cat tb.log; echo "reset test: the simulation stopped"; exit 1; }
grep -E '^(PASS|FAIL) ' tb.log
grep -q '^unknown_outputs = [0-9][0-9]*$' tb.log \
  || { cat tb.log; echo "reset test: no unknown_outputs line"; exit 1; }
grep '^unknown_outputs = ' tb.log
