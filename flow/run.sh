#!/bin/bash
set -u

# under signoff the flow runs in the bench's own folder, so that it never
# touches build/flow, which make flow keeps for the committed netlist
work=${SIGNOFF_DIR:-build}/flow
config=flow/config.mk

fail() {
    echo "flow: $1" >&2
    exit 1
}

# TOOLS AND KIT
for tool in make yosys openroad klayout; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"

orfs() {
    make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=$config WORK_HOME=$work "$@"
}

setting() {
    orfs -s "print-$1" | sed -n "s/^$1: //p"
}

value() {
    local name=$1 file=$2 lines
    lines=$(grep -E "^$name[[:space:]]*=" "$file")
    [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || fail "no single '$name' line in $file"
    printf '%s\n' "$lines" | grep -qxE "$name = -?[0-9]+(\.[0-9]+)?" || fail "unreadable line in $file: $lines"
    printf '%s\n' "${lines#"$name = "}"
}

# STOCK FLOW
# Every run starts from synthesis, so that the figures always belong to the
# RTL and the configuration in the tree.
start=$(date +%s)
rm -rf "$work"
mkdir -p "$work"
orfs finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
rcx_rules=$(setting RCX_RULES)
[ -n "$results" ] && [ -n "$reports" ] && [ -n "$rcx_rules" ] || fail "the flow's folders are unknown"

# REPORT
# One Liberty corner is loaded at a time.
for corner in slow fast; do
    lib=$(setting "$(echo $corner | tr a-z A-Z)_LIB_FILES")
    [ -n "$lib" ] || fail "no Liberty file for the $corner corner"
    REPORT_CORNER=$corner REPORT_LIB=$lib RESULTS_DIR=$results REPORTS_DIR=$reports RCX_RULES=$rcx_rules \
        openroad -exit -no_init -threads 2 flow/report.tcl > "$work/report_$corner.log" 2>&1 \
        || { tail -20 "$work/report_$corner.log" >&2; fail "the $corner report failed"; }
done

violations=
for corner in slow fast; do
    log=$work/report_$corner.log
    drc=$(value drc "$log") || exit 1
    antenna=$(value antenna "$log") || exit 1
    unrouted=$(value unrouted "$log") || exit 1
    count=$((drc + antenna + unrouted))
    [ -z "$violations" ] || [ "$violations" -eq "$count" ] || fail "the two reports count different violations"
    violations=$count
done
slack_slow=$(value slack_ns "$work/report_slow.log") || exit 1
slack_fast=$(value slack_ns "$work/report_fast.log") || exit 1

# NETLIST
RESULTS_DIR=$results SPICE_OUT=$work/test_ctrl.spice \
    openroad -exit -no_init -threads 1 flow/spice.tcl > "$work/spice.log" 2>&1 \
    || { tail -20 "$work/spice.log" >&2; fail "the SPICE netlist was not written"; }

echo "flow: $(( $(date +%s) - start )) s from RTL to the reports" >&2
echo "violations = $violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
