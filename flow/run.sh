#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# fresh run
for stage in logs objects reports results; do
    rm -rf "$work/$stage/ihp-sg13g2/kutal_ctrl"
done

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi

python3 - "$work/logs/ihp-sg13g2/kutal_ctrl/base" <<'PY'
import json, math, sys

logs = sys.argv[1]
wanted = [
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
]

figures = []
for name, report, key in wanted:
    try:
        with open(f"{logs}/{report}") as handle:
            value = float(json.load(handle)[key])
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"{name}: cannot read {key} from {report} ({error!r})")
    # unconstrained timing reads as a huge slack
    if not math.isfinite(value) or abs(value) > 1e6:
        sys.exit(f"{name}: {key} in {report} is {value}")
    figures.append((name, value))

for name, value in figures:
    print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value:.0f}")
PY
