#!/usr/bin/env bash
# Logic of the fabric clock generator through the ASAP7 stock flow, then sign-off timing and the routed area
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results} "$work/orfs.log"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module}"
start=$(date +%s)

flow_make() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" "$@"
}

# Threads by the CPU affinity. signoff sets OMP_NUM_THREADS to 1 for a bench, and nproc follows that, but the flow
# starts last in CI and mostly runs alone there, so the detailed router takes every core that the run was given.
cores=$(python3 -c 'import os; print(len(os.sched_getaffinity(0)))')

orfs() {
    flow_make NUM_CORES="$cores" "$1" >> "$work/orfs.log" 2>&1 || {
        tail -n 40 "$work/orfs.log"
        echo "flow: the stock flow stopped in $1, see $work/orfs.log" >&2
        exit 1
    }
}
results="$work/results/asap7/fabric_pll_logic/base"
reports="$work/reports/asap7/fabric_pll_logic/base"
logs="$work/logs/asap7/fabric_pll_logic/base"

# Synthesis to global routing. Detailed routing takes most of the flow's time, so a design that global routing
# leaves with negative slack is not routed further. Its slack is then the global router's estimate, and the rows
# of the routed layout go without a figure.
orfs grt
status=0
python3 "$root/flow/figures.py" --global-route "$logs/5_1_grt.json" || status=$?
if [ "$status" -eq 3 ]; then
    times > "$work/times.txt"
    python3 "$root/flow/figures.py" --cpu "$work/times.txt"
    exit 0
elif [ "$status" -ne 0 ]; then
    exit 1
fi
orfs finish

# Each corner timed alone on the routed netlist and its extracted parasitics, with the flow's own Liberty lists
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    libs=$(flow_make -s "print-$variable" | sed -n "s/^$variable: //p")
    [ -n "$libs" ] || { echo "flow: the flow gave no $variable" >&2; exit 1; }
    FLOW_LIBS=$libs FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit -threads 1 "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
        tail -n 20 "$work/timing_$corner.log"
        echo "flow: timing at the $corner corner stopped" >&2
        exit 1
    }
done

python3 "$root/flow/figures.py" "$work" "$reports"
"$PYTHON_EXE" "$root/flow/area.py" "$results/6_final.gds"

# CPU time of every child, from the shell's own count
times > "$work/times.txt"
python3 "$root/flow/figures.py" --cpu "$work/times.txt"
echo "wall_min = $(( ($(date +%s) - start) / 60 ))"
