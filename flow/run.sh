#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
lib=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/stim_logic/base
reports=$work/reports/sky130hd/stim_logic/base
logs=$work/logs/sky130hd/stim_logic/base

fail() { echo "flow: $*" >&2; exit 1; }

for tool in make yosys openroad klayout timeout; do
    command -v $tool > /dev/null || fail "$tool is not on PATH"
done
[ -f "${FLOW_HOME:?}/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"
cd "$root"

# NETLIST
make --no-print-directory logic >&2
rm -rf "$work"
mkdir -p "$work"
yosys -q -p "read_json build/logic/stim_logic.json; write_verilog -noattr $work/stim_logic.v"

# FLOW
start=$(date +%s)
timeout 1800 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
    > "$work/flow.log" 2>&1 || fail "the flow failed, see build/flow/flow.log"
[ -s "$results/6_final.odb" ] || fail "no 6_final.odb"
echo "flow: $(( $(date +%s) - start )) s" >&2

# ROUTING VIOLATIONS
# The report lists each violation as a type line, a sources line and a box line; it is empty when clean.
report=$reports/5_route_drc.rpt
[ -f "$report" ] || fail "no detailed-route DRC report"
violations=0
boxes=0
while IFS= read -r line; do
    case $line in
        *"violation type:"*) violations=$((violations + 1)) ;;
        *bbox\ =*on\ Layer*) boxes=$((boxes + 1)) ;;
        *srcs:* | "") ;;
        *) fail "unparsed line in $report: $line" ;;
    esac
done < "$report"
[ "$boxes" -eq "$violations" ] || fail "$report: $violations violations but $boxes boxes"
logged=$(sed -n 's/.*Number of violations = \([0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -1)
[ "$logged" = "$violations" ] || fail "the route log counts '$logged' violations, the report $violations"
echo "route_violations = $violations"

# TIMING, one corner a session
for corner in slow fast; do
    case $corner in
        slow) corner_lib=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) corner_lib=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    RESULTS=$results SDC=$root/flow/stim_logic.sdc CORNER_LIB=$corner_lib \
        timeout 600 openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || fail "timing at the $corner corner failed, see build/flow/timing_$corner.log"
    setup=$(sed -n 's/^setup_ns = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p' "$work/timing_$corner.log")
    hold=$(sed -n 's/^hold_ns = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p' "$work/timing_$corner.log")
    [ -n "$setup" ] && [ -n "$hold" ] || fail "no slack in build/flow/timing_$corner.log"
    # A slack of 1e30 or more means no path was timed.
    awk -v s="$setup" -v h="$hold" 'BEGIN { exit !(s < 1e6 && h < 1e6) }' || fail "no timed path at the $corner corner"
    echo "slack_${corner}_ns = $(awk -v s="$setup" -v h="$hold" 'BEGIN { printf "%.4f", (s < h ? s : h) }')"
done

# EQUIVALENCE
status=$work/equivalence_status.txt
TYPICAL_LIB=$lib/sky130_fd_sc_hd__tt_025C_1v80.lib GOLD=$work/stim_logic.v GATE=$results/6_final.v STATUS=$status \
    timeout 900 yosys -q -l "$work/equivalence.log" -c "$root/flow/equivalence.tcl" > /dev/null 2>&1 \
    || fail "the equivalence check did not finish, see build/flow/equivalence.log"
counts=$(sed -n 's/^ *Of those cells \([0-9]*\) are proven and \([0-9]*\) are unproven\.$/\1 \2/p' "$status")
[ -n "$counts" ] || fail "no count of proven points in $status"
read -r proven unproven <<< "$counts"
[ "$proven" -gt 0 ] || fail "no equivalence point was matched"
echo "equivalence_unproven = $unproven"
[ "$unproven" -eq 0 ] || fail "$unproven points unproven, see $status"
grep -q "Equivalence successfully proven" "$status" || fail "the proof is not complete, see $status"
