#!/usr/bin/env bash
# Calibration logic through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Clear the previous run
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"
logs=$work/logs/sky130hd/cotlatch_calibration/base
reports=$work/reports/sky130hd/cotlatch_calibration/base

# Run the flow on two cores
# Make runs from the work folder because some steps write to the current folder.
echo "running the stock flow on sky130hd in $work"
start=$SECONDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish 2>&1) \
        | tee "$work/flow.log" | sed -un 's/^Running .*, stage \(.*\)$/  stage \1/p'; then
    tail -n 30 "$work/flow.log" >&2
    echo "the flow failed, see $work/flow.log"
    exit 1
fi
echo "flow finished in $((SECONDS - start)) s"

# Read one metric of a stage
metric() {
    local value
    value=$(sed -n "s/^[[:space:]]*\"$2\": *\([-+.0-9eE]*\),\{0,1\}[[:space:]]*$/\1/p" \
        "$logs/$1.json" 2>/dev/null | tail -n 1)
    if [ -z "$value" ]; then
        echo "no $2 in $logs/$1.json" >&2
        return 1
    fi
    echo "$value"
}

# Count routing and antenna violations
drc=$(metric 5_2_route detailedroute__route__drc_errors)
antenna=$(metric 5_2_route detailedroute__antenna__violating__nets)
echo "detailed route: $drc DRC violations, $antenna nets with antenna violations"

# Take the worst slack over both corners, derated by the constraints
setup=$(metric 6_report finish__timing__setup__ws)
hold=$(metric 6_report finish__timing__hold__ws)
echo "worst slack over the slow and fast corners: setup $setup ns, hold $hold ns"

# Take the power of the corner that draws the most
powers=$(awk '/report_power/ { on = 1 }
    on && /^Corner:/ { corner = $2 }
    on && /^Total/ && corner != "" { printf "%s %.4f\n", corner, $5 * 1000; corner = "" }' \
    "$reports/6_finish.rpt" 2>/dev/null || true)
if [ "$(echo "$powers" | grep -c .)" -ne 2 ]; then
    echo "no power of the slow and fast corners in $reports/6_finish.rpt"
    exit 1
fi
while read -r corner milliwatts; do
    library=$(sed -n "s|^read_liberty -corner $corner .*/\(.*\)\.lib$|\1|p" "$logs/6_report.log" | head -n 1)
    echo "power at the $corner corner ($library): $milliwatts mW"
done <<< "$powers"
read -r corner power <<< "$(echo "$powers" | sort -g -k 2 | tail -n 1)"
echo "power_mw is that of the $corner corner"

# Report the figures
echo "route_violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "power_mw = $power"
