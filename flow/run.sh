#!/usr/bin/env bash
# le_ctrl through the stock OpenROAD flow, its figures at the slow and fast corners, then the
# controller's bench on the routed netlist
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/le_ctrl/base
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2

# from scratch: the flow's make does not know the hooks and the SDC as dependencies
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
# The time-out is a guard: the flow's final pictures once hung on a tree's dummy load.
if ! timeout 900 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow failed: build/flow/flow.log" >&2
  exit 1
fi
echo "flow: $(( $(date +%s) - start )) s" >&2

# detailed routing's last violation count
route_violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$work/logs/ihp-sg13g2/le_ctrl/base/5_2_route.json")

# one openroad session a corner
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  LE_CTRL_RESULTS=$results LE_CTRL_SDC=$root/flow/le_ctrl.sdc \
  LE_CTRL_LIBERTY=$platform/lib/sg13g2_stdcell_$corner.lib \
    openroad -exit -no_init -no_splash -threads 1 "$root/flow/figures.tcl" \
    > "$work/figures_$corner.log" 2>&1 \
    || { tail -n 20 "$work/figures_$corner.log" >&2; exit 1; }
done

python3 - "$work" "$route_violations" <<'EOF'
import re, sys
work, route_violations = sys.argv[1], int(sys.argv[2])
figures = {}
for corner in ("slow_1p08V_125C", "fast_1p32V_m40C"):
    text = open(f"{work}/figures_{corner}.log").read()
    for name in ("setup_slack_ns", "hold_slack_ns", "unconstrained"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            sys.exit(f"{name} not read at {corner}")
        figures.setdefault(name, []).append(float(found[0]))
print(f"route_violations = {route_violations}")
print(f"setup_slack_ns = {min(figures['setup_slack_ns']):.3f}")
print(f"hold_slack_ns = {min(figures['hold_slack_ns']):.3f}")
print(f"unconstrained = {int(max(figures['unconstrained']))}")
EOF

# the self-checking bench and the reset test on 6_final.v (routed_failures, routed_reset_unknowns)
make -s -C "$root" logic-routed
