#!/usr/bin/env bash
# Calibration logic through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

fail() {
    echo "$*" >&2
    exit 1
}

# Clear the previous run
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log" \
    "$work/activity" "$work/checks"
logs=$work/logs/sky130hd/cotlatch_calibration/base
reports=$work/reports/sky130hd/cotlatch_calibration/base
results=$work/results/sky130hd/cotlatch_calibration/base

# Run the flow on two cores
# Make runs from the work folder because some steps write to the current folder.
echo "running the stock flow on sky130hd in $work"
start=$SECONDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish 2>&1) \
        | tee "$work/flow.log" | sed -un 's/^Running .*, stage \(.*\)$/  stage \1/p'; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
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

# Count slew and load violations
slew=$(metric 6_report finish__timing__drv__max_slew)
load=$(metric 6_report finish__timing__drv__max_cap)
echo "electrical: $slew slew and $load capacitance violations"
[ "$slew" -eq 0 ] && [ "$load" -eq 0 ] || fail "the routed design breaks slew or capacitance limits"

# Take the corners' Liberty from the flow's last step
export CORNERS="slow fast"
for corner in $CORNERS; do
    files=$(sed -n "s|^read_liberty -corner $corner \(.*\.lib\)$|\1|p" "$logs/6_report.log")
    [ -n "$files" ] || fail "no Liberty of the $corner corner in $logs/6_report.log"
    export "${corner^^}_LIB_FILES=$files"
done
export RESULTS_DIR=$results
library() {
    local files=${1^^}_LIB_FILES
    basename "${!files}" .lib
}

# Take the default-activity power of the corner that draws the most
powers=$(awk '/report_power/ { on = 1 }
    on && /^Corner:/ { corner = $2 }
    on && /^Total/ && corner != "" { printf "%s %.4f\n", corner, $5 * 1000; corner = "" }' \
    "$reports/6_finish.rpt" 2>/dev/null || true)
if [ "$(echo "$powers" | grep -c .)" -ne 2 ]; then
    fail "no power of the slow and fast corners in $reports/6_finish.rpt"
fi
while read -r corner milliwatts; do
    echo "default-activity power at the $corner corner ($(library "$corner")): $milliwatts mW"
done <<< "$powers"
read -r corner power <<< "$(echo "$powers" | sort -g -k 2 | tail -n 1)"
echo "power_mw is that of the $corner corner"

# Run one OpenROAD script on the routed design
checks=$work/checks
mkdir -p "$checks"
session() {
    if ! openroad -no_init -exit "$root/flow/$1.tcl" > "$checks/$1.log" 2>&1; then
        tail -n 20 "$checks/$1.log" >&2
        fail "$1.tcl failed, see $checks/$1.log"
    fi
}

# Check the clock gate and the tree behind it
session clock_check
read -r logic_cells all_cells <<< "$(sed -n 's/^cells //p' "$checks/clock_check.log")"
read -r gate gate_cell <<< "$(sed -n 's/^gate //p' "$checks/clock_check.log")"
read -r gated free buffers buffer_names <<< "$(sed -n 's/^tree //p' "$checks/clock_check.log")"
[ -n "$gate_cell" ] || fail "no kit clock gate in the routed design, see $checks/clock_check.log"
[ -n "$free" ] || fail "no clock tree trace in $checks/clock_check.log"
[ "$gated" -gt 0 ] || fail "no register is clocked through $gate"
echo "routed design: $logic_cells cells, $all_cells with taps, decap and fill"
echo "clock gate $gate ($gate_cell) clocks $gated registers through $buffers buffer(s) ($buffer_names)," \
    "$free registers run on the free clock"
for corner in $CORNERS; do
    for check in setup hold; do
        slack=$(sed -n "s/^gate_$check $corner //p" "$checks/clock_check.log")
        [ -n "$slack" ] || fail "no $check slack on $gate/GATE at the $corner corner"
        echo "clock gate enable at the $corner corner: $check slack $slack ns"
    done
done

# Report the worst slack of each corner
for corner in $CORNERS; do
    corner_setup=$(sed -n "s/^slack_setup $corner //p" "$checks/clock_check.log")
    corner_hold=$(sed -n "s/^slack_hold $corner //p" "$checks/clock_check.log")
    [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || fail "no slack of the $corner corner"
    echo "worst slack at the $corner corner: setup $corner_setup ns, hold $corner_hold ns"
done

# Simulate the routed netlist and the RTL with the kit's models
# Both run the same testbench, so a race in the zero-delay netlist shows as a
# different code.
activity=$work/activity
mkdir -p "$activity/routed" "$activity/rtl"
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
states="hold calibrate recalibrate"
for model in routed rtl; do
    if [ "$model" = routed ]; then
        design=$results/6_final.v
    else
        design=$root/rtl/cotlatch_calibration.sv
    fi
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s activity_tb -o "$activity/$model/activity.vvp" \
        "$root/flow/activity_tb.sv" "$design" "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" \
        > "$activity/$model/compile.log" 2>&1 \
        || { cat "$activity/$model/compile.log" >&2; fail "the $model design did not compile"; }
    for state in $states; do
        (cd "$activity/$model" && vvp -n activity.vvp "+state=$state" "+vcd=$state.vcd") \
            > "$activity/$model/$state.log" 2>&1 \
            || { cat "$activity/$model/$state.log" >&2; fail "the $model $state simulation failed"; }
        grep -q '\$finish called' "$activity/$model/$state.log" \
            || fail "the $model $state simulation did not finish, see $activity/$model/$state.log"
    done
done
for state in $states; do
    routed=$(grep -E 'done in|held trim' "$activity/routed/$state.log")
    [ -n "$routed" ] || fail "no result in $activity/routed/$state.log"
    [ "$routed" = "$(grep -E 'done in|held trim' "$activity/rtl/$state.log")" ] \
        || fail "the routed netlist and the RTL disagree while in $state, see $activity"
    echo "$state simulated: $(echo "$routed" | tail -n 1)"
done

# Take the power of each state from its switching activity
export STATES=$states VCD_SCOPE=activity_tb/dut ACTIVITY_DIR=$activity/routed
session power
for state in $states; do
    read -r annotated pins <<< "$(sed -n "s/^annotated $state //p" "$checks/power.log")"
    [ -n "$pins" ] && [ "$pins" -gt 0 ] || fail "no activity annotation for $state in $checks/power.log"
    echo "$state activity annotated $annotated of $pins pins"
    [ $((annotated * 100)) -ge $((pins * 95)) ] \
        || fail "the $state VCD annotated only $annotated of $pins pins"
done
declare -A state_power
for state in $states; do
    sed -n "s/^power $state //p" "$checks/power.log" > "$checks/$state.power"
    [ "$(grep -c . "$checks/$state.power")" -eq 2 ] \
        || fail "no $state power of both corners in $checks/power.log"
    while read -r corner milliwatts; do
        printf '%s state power at the %s corner (%s): %.4f mW\n' "$state" "$corner" \
            "$(library "$corner")" "$milliwatts"
    done < "$checks/$state.power"
    read -r corner milliwatts <<< "$(sort -g -k 2 "$checks/$state.power" | tail -n 1)"
    state_power[$state]=$(printf '%.4f' "$milliwatts")
    echo "${state}_power_mw is that of the $corner corner"
done

# Name the cells that draw the most while the code is held
read -r corner milliwatts <<< "$(sort -g -k 2 "$checks/hold.power" | tail -n 1)"
sed -n "s/^top hold $corner //p" "$checks/power.log" | while read -r name cell milliwatts; do
    printf '  hold state at the %s corner: %s (%s) %.4f mW\n' "$corner" "$name" "$cell" "$milliwatts"
done

# Report the figures
echo "route_violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "power_mw = $power"
for state in $states; do
    echo "${state}_power_mw = ${state_power[$state]}"
done
