#!/usr/bin/env bash
# Icarus benches of cupel_ctrl; prints failures and reset_unknowns
set -u -o pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
build="$root/build/rtl"
mkdir -p "$build"
status=0

run_bench() {
    local bench="$1" figure="$2" log="$build/$1.log" line
    if ! iverilog -g2012 -o "$build/$bench.vvp" "$root/rtl/cupel_ctrl.sv" "$root/tests/rtl/$bench.sv"; then
        echo "error: $bench does not compile" >&2
        status=1
        return
    fi
    if ! vvp -n "$build/$bench.vvp" > "$log" 2>&1; then
        echo "error: $bench failed in simulation, see $log" >&2
        status=1
    fi
    line="$(grep -E "^$figure = [0-9]+$" "$log" | tail -n 1)"
    if [ -z "$line" ]; then
        echo "error: $bench printed no $figure line, see $log" >&2
        status=1
        return
    fi
    echo "$line"
}

run_bench cupel_ctrl_tb failures
run_bench cupel_ctrl_reset_tb reset_unknowns
exit $status
