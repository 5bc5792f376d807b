#!/bin/sh
# The rtl bench: builds the start-up logic and its bench with Verilator in the run's own folder
# ($SIGNOFF_DIR, else build/rtl) and runs it; prints `failures = N`. Exits non-zero if it can't run.
set -eu
root=$(pwd)
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"
cd "$out"
verilator --binary --timing -Wno-fatal --top-module goatrim_ctrl_tb \
  "$root/rtl/goatrim_ctrl.sv" "$root/tests/rtl/goatrim_ctrl_tb.sv" -o tb > verilator.log 2>&1 \
  || { cat verilator.log; exit 1; }
./obj_dir/tb
