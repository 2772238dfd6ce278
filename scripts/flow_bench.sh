#!/usr/bin/env bash
set -euo pipefail

fail() {
    echo "flow_bench: $*" >&2
    exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run_dir=${SIGNOFF_DIR:-${1:-}}
[[ -n $run_dir ]] || fail "no run folder: set SIGNOFF_DIR or give one as the first argument"
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# tools and kit
[[ -f $flow_home/Makefile ]] || fail "no OpenROAD flow in $flow_home (set FLOW_HOME)"
for tool in openroad yosys make python3; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || fail "PDK_ROOT does not hold sky130A"

mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
work=$run_dir/orfs
rm -rf "$work"
mkdir -p "$work"

orfs=(make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

flow_variable() {
    local value
    value=$(cd "$work" && "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p")
    [[ -n $value ]] || fail "the flow does not set $1"
    echo "$value"
}

# make runs from the work folder because the flow leaves files in the current directory
run_flow() (
    cd "$work"
    "${orfs[@]}" all >"$work/flow.log" 2>&1
)

# stock flow, synthesis to final report
TIMEFORMAT='%R %U %S'
if ! { time run_flow; } 2>"$work/time.txt"; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, log in $work/flow.log"
fi
read -r wall user system <"$work/time.txt" || fail "no run time in $work/time.txt"

results=$work/results/sky130hd/controller/base
reports=$work/reports/sky130hd/controller/base
logs=$work/logs/sky130hd/controller/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
            "$reports/5_route_drc.rpt" "$logs/5_2_route.json"; do
    [[ -s $file || $file == *.rpt && -f $file ]] || fail "missing $file"
done

# routing drc: the router's own count, and the markers it left
drc=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json") || fail "no routing DRC count in $logs/5_2_route.json"
markers=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
if (( markers > drc )); then
    drc=$markers
fi

# each corner in its own session: the flow's repair corners and the coldest slow corner
corner_names=$(flow_variable TIMING_CORNERS)
for corner in $(flow_variable CORNERS); do
    [[ " $corner_names " == *" $corner "* ]] || fail "the flow's corner $corner is not in TIMING_CORNERS"
done
[[ " $corner_names " == *" slow_cold "* ]] || fail "TIMING_CORNERS lack slow_cold"
corner_logs=()
for corner in $corner_names; do
    lib=$(flow_variable "${corner^^}_LIB_FILES")
    [[ -f $lib ]] || fail "missing Liberty $lib"
    log=$work/timing_$corner.log
    if ! FLOW_RESULTS=$results CORNER_LIB=$lib CORNER_SDC=$root/flow/controller.sdc \
        openroad -no_init -exit -threads 1 "$root/flow/corner_timing.tcl" >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at $corner failed, log in $log"
    fi
    if grep -q '^Signal' "$log"; then
        fail "openroad crashed at $corner, log in $log"
    fi
    corner_logs+=("$corner=$log")
done

python3 "$root/scripts/flow_figures.py" "$drc" "${corner_logs[@]}" || fail "no figures from the timing logs"
echo "flow_wall_s = $wall"
echo "flow_cpu_s = $(python3 -c 'import sys; print(f"{float(sys.argv[1]) + float(sys.argv[2]):.1f}")' "$user" "$system")"
