#!/bin/sh
# The flow bench: the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) on the start-up
# logic, in the run's own folder ($SIGNOFF_DIR, else build/flow). Prints the routing violations and
# the worst setup and hold slack at the slow and fast corners, read from the flow's reports, then the
# gate-level runs of the routed netlist (tests/gate/run.sh). A report or netlist that is missing or a
# line that is not read exits non-zero.
set -eu
root=$(pwd)
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
t0=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
  NUM_CORES="${NUM_CORES:-2}" finish > "$out/flow.log" 2>&1 \
  || { tail -40 "$out/flow.log"; echo "flow: the stock flow stopped (flow.log)"; exit 1; }
echo "flow wall time: $(( $(date +%s) - t0 )) s"

sub=ihp-sg13g2/goatrim_ctrl/base
route="$out/logs/$sub/5_2_route.json"
slack="$out/reports/$sub/goatrim_slack.rpt"
python3 - "$route" "$slack" <<'PY'
import json, math, sys
route, slack = sys.argv[1:3]
try:
    figures = {"route_violations": int(json.load(open(route))["detailedroute__route__drc_errors"])}
    seen = dict(line.split() for line in open(slack) if line.strip())
    for corner in ("slow", "fast"):
        for kind in ("setup", "hold"):
            name = f"{kind}_slack_{corner}_ns"
            figures[name] = float(seen[name])
            if not math.isfinite(figures[name]) or abs(figures[name]) > 1e3:
                sys.exit(f"flow: {name} is {seen[name]}, not the slack of a constrained path")
except (OSError, KeyError, ValueError) as e:
    sys.exit(f"flow: a report is missing or unread: {e!r}")
for name, value in figures.items():
    print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.3f}")
PY

# the routed netlist in Icarus: reset, en at every phase of the clock, the toggles after cal_done
sh "$root/tests/gate/run.sh" "$out/results/$sub/6_final.v" "$out/gate" > "$out/gate.log" 2>&1 \
  || { cat "$out/gate.log"; echo "flow: the gate-level runs failed (gate.log)"; exit 1; }
grep -E '^(FAIL|clock port pin|moved after cal_done)' "$out/gate.log" || true
grep -E '^(gate_unknown_outputs|gate_en_failures|clock_port_sinks|toggles_after_done) = ' "$out/gate.log"
