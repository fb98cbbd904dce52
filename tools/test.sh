#!/usr/bin/env bash
# Project tests
set -u
cd "$(dirname "$0")/.."
mkdir -p build
passed=0
failed=0

step() {
    local name=$1
    shift
    echo "== $name"
    if "$@"; then
        passed=$((passed + 1))
        echo "== $name passed"
    else
        failed=$((failed + 1))
        echo "== $name FAILED"
    fi
}

# Build the netlists from the schematics and draw the drawn leaves
step build make -s netlist stab layout

# Run the Tcl tests, each case counted on its own
echo "== tcltest"
tclsh tests/all.tcl | tee build/tcltest.log
totals=$(grep -E 'all.tcl:\s+Total' build/tcltest.log | tail -n 1)
if [ -z "$totals" ]; then
    echo "== tcltest printed no totals"
    failed=$((failed + 1))
else
    passed=$((passed + $(echo "$totals" | awk '{print $5}')))
    failed=$((failed + $(echo "$totals" | awk '{print $9}')))
fi

# Run the behavioural model's own bench
step model_check make -s model-check

# Sign off each drawn leaf alone, and check the core's wiring
step signoff_outmirror signoff run signoff/outmirror.toml
step signoff_core signoff run signoff/core.toml
step wiring make -s check-wiring

# Run the channel's sign-off whole, on the extracted leaves
step signoff signoff run signoff/gibcanal.toml

echo "== pending"
cat signoff/pending

echo "$passed passed, $failed failed" | tee build/test-summary.txt
[ "$failed" -eq 0 ]
