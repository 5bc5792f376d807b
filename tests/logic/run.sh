#!/bin/sh
# The logic bench: the start-up logic around the behavioural model of the disc, built with Verilator
# in the run's own folder ($SIGNOFF_DIR, else build/logic). Prints one line a case and
# the detector-charge figures and `failures = N`; exits non-zero if it can't build, run or finish.
set -eu
root=$(pwd)
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
cd "$out"
rm -rf obj_dir
# -O0: the bench's many timed tasks take longer to optimise than to run
verilator --binary --timing -Wno-fatal -Wno-lint --timescale 1ns/1ps --top-module logic_tb -o tb \
  -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
  "$root/rtl/goatrim_ctrl.sv" "$root/tests/logic/disc_model.sv" "$root/tests/logic/logic_tb.sv" \
  > verilator.log 2>&1 || { cat verilator.log; exit 1; }
./obj_dir/tb > tb.log 2>&1 || { cat tb.log; echo "logic bench: the simulation stopped"; exit 1; }
grep -E '^(PASS|FAIL) ' tb.log
n=$(grep -c -E '^(PASS|FAIL) ' tb.log)
grep -q '^failures = [0-9][0-9]*$' tb.log \
  || { cat tb.log; echo "logic bench: no failures line"; exit 1; }
grep -E '^MISS ' tb.log || true
echo "cases: $n"
for figure in charge_cases charge_same charge_same_share late_cases late_same; do
  grep -q "^$figure = " tb.log || { cat tb.log; echo "logic bench: no $figure line"; exit 1; }
  grep "^$figure = " tb.log
done
grep '^failures = ' tb.log
