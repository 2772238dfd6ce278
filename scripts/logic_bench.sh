#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
run_dir="${SIGNOFF_DIR:-${1:-}}"
if [[ -z "$run_dir" ]]; then
    echo "logic_bench.sh: no run folder (set SIGNOFF_DIR or give one as the first argument)" >&2
    exit 2
fi

for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "logic_bench.sh: $tool not found" >&2
        exit 2
    fi
done

mkdir -p "$run_dir"

# run_test TOP FIGURE SOURCE: compile and run one test, and keep its figure line
figures=()
run_test() {
    local top="$1" figure="$2" source="$3"
    local image="$run_dir/$top.vvp" log="$run_dir/$top.log"
    local lines

    if ! iverilog -g2012 -o "$image" -s "$top" "$root/rtl/controller.sv" "$root/$source" \
            > "$run_dir/$top.compile.log" 2>&1; then
        cat "$run_dir/$top.compile.log" >&2
        echo "logic_bench.sh: $top did not compile" >&2
        return 1
    fi

    if ! vvp -n "$image" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "logic_bench.sh: $top failed to run" >&2
        return 1
    fi

    # exactly one figure line, written by the test after its last check
    lines="$(grep -E "^$figure = " "$log" || true)"
    if [[ "$(grep -c . <<< "$lines")" -ne 1 ]] || ! [[ "$lines" =~ ^$figure\ =\ [0-9]+$ ]]; then
        echo "logic_bench.sh: $top printed no single readable '$figure = N' line, see $log" >&2
        return 1
    fi

    grep -E "^(covered|checked|ready)" "$log" >&2 || true
    figures+=("$lines")
}

run_test controller_bench failures tests/rtl/controller_bench.sv
run_test reset_test unknown tests/rtl/reset_test.sv

# figures only once both tests have run
printf '%s\n' "${figures[@]}"
