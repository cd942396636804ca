#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
work=build/flow
results=$work/results/ihp-sg13g2/sar/base
reports=$work/reports/ihp-sg13g2/sar/base
logs=$work/logs/ihp-sg13g2/sar/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# a fresh run every time
rm -rf "$work"
mkdir -p "$work"

cores=$(nproc)
if [ "$cores" -gt 4 ]; then
    cores=4
fi

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" \
        NUM_CORES="$cores" >"$work/flow.log" 2>&1; then
    echo "flow failed: see $work/flow.log"
    tail -20 "$work/flow.log" | sed 's/^/  /'
    exit 1
fi
echo "flow: $((SECONDS - start)) s on $cores cores"

# final database at both corners, committed SDC, the flow's extraction
cat >"$work/slack.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc flow/sar.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"
foreach corner {slow fast} {
    foreach {check type} {setup max hold min} {
        set slack [sta::worst_slack -\$type -corner \$corner]
        puts [format "slack %s %s %.4f" \$check \$corner \$slack]
        report_checks -path_delay \$type -corner \$corner -group_path_count 3 -digits 3
    }
}
EOF
if ! openroad -exit -no_init "$work/slack.tcl" >"$work/slack.log" 2>&1; then
    echo "timing of the final database failed: see $work/slack.log"
    exit 1
fi
# rst_n alone has no input delay: the check leaves that out and must find nothing else
findings=$(sed -n '/^check_setup begin$/,/^check_setup end$/p' "$work/slack.log" | sed '1d;$d')
if [ -n "$findings" ] || ! grep -q '^check_setup end$' "$work/slack.log"; then
    echo "constraints incomplete on the final database:"
    echo "$findings" | sed 's/^/  /'
    exit 1
fi

slacks=$(grep -E '^slack (setup|hold) (slow|fast) -?[0-9]+\.[0-9]+$' "$work/slack.log" || true)
if [ "$(echo "$slacks" | grep -c .)" -ne 4 ]; then
    echo "no setup and hold slack at both corners in $work/slack.log"
    exit 1
fi
echo "$slacks" | sed 's/^/  /'
if echo "$slacks" | awk '$4 >= 100 || $4 <= -100 { bad = 1 } END { exit !bad }'; then
    echo "a slack beyond the clock period: no path timed"
    exit 1
fi
worst_slack=$(echo "$slacks" | awk 'NR == 1 || $4 < worst { worst = $4 } END { printf "%.3f", worst }')

# route and antenna violations left after detailed routing
violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json
import sys

metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"]
      + metrics["detailedroute__antenna__violating__nets"])
EOF
) || { echo "no route metrics in $logs/5_2_route.json"; exit 1; }
test -f "$reports/5_route_drc.rpt" || { echo "no $reports/5_route_drc.rpt"; exit 1; }

# The flow reports power at the slow corner with OpenSTA's default activity, which gives each
# input 0.1 transitions per clock period at duty 0.5 and propagates it through the logic. It
# propagates the clock gates' enables too, and a gated clock's activity follows its enable's
# duty, so with the gates this figure is not the searching power: it is printed, not judged.
power_slow=$(awk '/^Corner: slow/ { on = 1 } on && /^Total/ { printf "%.2f", $5 * 1e6; exit }' \
        "$reports/6_finish.rpt") || true
if ! [[ $power_slow =~ ^[0-9]+\.[0-9]+$ ]]; then
    echo "no power of the slow corner in $reports/6_finish.rpt"
    exit 1
fi

# Power at the kit's typical Liberty (1.20 V; the kit has it at 25 C only) on the final database
# with its extraction, 10 MHz on clk, in two states. OpenSTA gives a gated clock its clock's
# activity times its enable's duty, so both states hold the gates' enables. Searching: both held
# on, default activity elsewhere. After done: both held off, rst_n held high and cmp still (the
# comparator is off), clk still toggling; the same with rst_n and cmp at default activity is
# printed beside it. (set_case_analysis at an enable crashes OpenSTA: the gate's output function
# names the cell's internal latch.)
typ_lib=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
test -f "$typ_lib" || { echo "no typical Liberty $typ_lib"; exit 1; }
cat >"$work/power.tcl" <<EOF
read_liberty $typ_lib
read_db $results/6_final.odb
read_sdc flow/sar.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
proc state {name} {
    puts "power \$name begin"
    report_power -digits 6
    report_power -instances [get_cells *] -digits 6
    puts "power \$name end"
}
set gates [get_pins {u_gate_sync/GATE u_gate_search/GATE}]
if {[llength \$gates] != 2} {
    puts "power: the two clock gates' enables not found"
    exit 1
}
set_power_activity -pins \$gates -activity 0 -duty 1
state searching
set_power_activity -pins \$gates -activity 0 -duty 0
state idle_inputs
set_power_activity -input_port rst_n -activity 0 -duty 1
set_power_activity -input_port cmp -activity 0 -duty 0.5
state idle
EOF
if ! openroad -exit -no_init "$work/power.tcl" >"$work/power.log" 2>&1; then
    echo "power of the final database failed: see $work/power.log"
    exit 1
fi
# power_of STATE: the design's total in uW, from that state's own report only
power_of() {
    local total
    total=$(sed -n "/^power $1 begin\$/,/^power $1 end\$/p" "$work/power.log" |
            awk '/^Total / { print $5 }')
    if ! [[ $total =~ ^[0-9]+\.[0-9]+e[-+][0-9]+$ ]]; then
        echo "no total power of the state $1 in $work/power.log" >&2
        return 1
    fi
    awk -v w="$total" 'BEGIN { printf "%.3f", w * 1e6 }'
}
power_typ=$(power_of searching) || exit 1
idle_typ=$(power_of idle) || exit 1
idle_inputs_typ=$(power_of idle_inputs) || exit 1

python3 - "$logs/6_report.json" <<'EOF'
import json
import sys

metrics = json.load(open(sys.argv[1]))
print("cells: %d, %.0f um2, fill cells aside" % (
    metrics["finish__design__instance__count__stdcell"],
    metrics["finish__design__instance__area__stdcell"]))
EOF

echo "power at slow, the flow's report (enables at propagated activity): $power_slow uW"
echo "power at typ after done, rst_n and cmp at default activity: $idle_inputs_typ uW"
echo "worst_slack_ns = $worst_slack"
echo "route_violations = $violations"
echo "logic_power_uw = $power_typ"
echo "logic_idle_uw = $idle_typ"
