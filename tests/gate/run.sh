#!/bin/sh
# Gate-level runs of the routed start-up logic: the reset test and the en and toggle test on NETLIST
# (the flow's 6_final.v) with the kit's cell models in Icarus, in folder OUT. Prints the cases and
# gate_unknown_outputs, gate_en_failures, clock_port_sinks and toggles_after_done; exits non-zero if
# the netlist is missing or a run can't build or finish.
set -eu
root=$(pwd)
netlist=${1:?usage: tests/gate/run.sh NETLIST OUT}
out=${2:?usage: tests/gate/run.sh NETLIST OUT}
[ -s "$netlist" ] || { echo "gate-level: the routed netlist $netlist is missing"; exit 1; }
netlist=$(cd "$(dirname "$netlist")" && pwd)/$(basename "$netlist")
cells=${PDK_ROOT:?PDK_ROOT must name the kit folder}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"
cd "$out"

# reset test on the netlist
iverilog -g2012 -o reset_gate.vvp -s reset_tb "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" \
  "$netlist" "$root/tests/reset/reset_tb.sv" > reset_iverilog.log 2>&1 \
  || { cat reset_iverilog.log; exit 1; }
vvp -n reset_gate.vvp > reset_gate.log 2>&1 \
  || { cat reset_gate.log; echo "gate-level: the reset test stopped"; exit 1; }
grep -E '^(PASS|FAIL) ' reset_gate.log
n=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' reset_gate.log)
[ -n "$n" ] || { cat reset_gate.log; echo "gate-level: no unknown_outputs line"; exit 1; }

# en phases, calibration and the toggles after it
rm -f toggles.vcd
iverilog -g2012 -o gate.vvp -s gate_tb "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" \
  "$netlist" "$root/tests/gate/gate_tb.sv" > gate_iverilog.log 2>&1 \
  || { cat gate_iverilog.log; exit 1; }
vvp -n gate.vvp > gate.log 2>&1 || { cat gate.log; echo "gate-level: the en test stopped"; exit 1; }
grep -E '^(PASS|FAIL) ' gate.log
e=$(sed -n 's/^en_failures = \([0-9][0-9]*\)$/\1/p' gate.log)
[ -n "$e" ] || { cat gate.log; echo "gate-level: no en_failures line"; exit 1; }
python3 "$root/tests/gate/toggles.py" toggles.vcd "$netlist"
echo "gate_unknown_outputs = $n"
echo "gate_en_failures = $e"
