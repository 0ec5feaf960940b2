#!/bin/bash
set -u

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

fail() {
    echo "logic bench: $1" >&2
    exit 1
}

# TOOLS
for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# COMPILE AND RUN
iverilog -g2012 -Wall -Wno-timescale -s test_ctrl_tb -o "$out/test_ctrl_tb.vvp" \
    rtl/test_ctrl.sv rtl/test_ctrl_tb.sv > "$out/iverilog.log" 2>&1 \
    || { cat "$out/iverilog.log" >&2; fail "compilation failed"; }

timeout 120 vvp -n "$out/test_ctrl_tb.vvp" > "$out/vvp.log" 2>&1 \
    || { tail -20 "$out/vvp.log" >&2; fail "vvp failed"; }

# SUMMARY
# Each summary line must appear exactly once and in full, so that a bench that
# stopped early or printed a garbled count gives no figure.
value() {
    local name=$1
    local lines
    lines=$(grep -E "^[[:space:]]*$name[[:space:]]*=" "$out/vvp.log")
    [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || fail "no single '$name' line in $out/vvp.log"
    printf '%s\n' "$lines" | grep -qxE "$name = [0-9]+" || fail "unreadable line: $lines"
    printf '%s\n' "${lines#"$name = "}"
}

checks=$(value checks) || exit 1
samples=$(value samples) || exit 1
failures=$(value failures) || exit 1
unknown=$(value unknown_outputs) || exit 1

[ "$checks" -gt 0 ] || fail "the bench compared nothing"
[ "$samples" -gt 0 ] || fail "the bench sampled nothing"

echo "failures = $failures"
echo "unknown_outputs = $unknown"
