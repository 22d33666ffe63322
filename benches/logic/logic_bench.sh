#!/usr/bin/env bash
# Sequencer testbench and reset test in Icarus, for the logic_bench rows
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
rtl="$root/rtl/test_sequencer.sv"

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work="$SIGNOFF_DIR"
    mkdir -p "$work"
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

# Runs one bench and prints its figure line. A bench that stops early never
# prints the line, so a missing line fails the run rather than reading as zero.
run_bench() {
    local bench=$1 figure=$2
    local log="$work/$bench.log"

    iverilog -g2012 -Wall -o "$work/$bench.vvp" "$root/benches/logic/$bench.sv" "$rtl"
    (cd "$work" && vvp -n "$bench.vvp") > "$log" 2>&1 || {
        cat "$log" >&2
        echo "$bench: simulation failed" >&2
        return 1
    }

    grep -v "^$figure = " "$log" >&2 || true
    local lines
    lines=$(grep -cE "^$figure = [0-9]+$" "$log" || true)
    if [[ "$lines" != 1 ]]; then
        echo "$bench: expected one '$figure = N' line, found $lines" >&2
        return 1
    fi
    grep -E "^$figure = [0-9]+$" "$log"
}

run_bench test_sequencer_tb failures
run_bench test_sequencer_reset_tb unknown_outputs
