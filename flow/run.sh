#!/usr/bin/env bash
# Lane logic through the stock OpenROAD flow, lane block first, then the top
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

for tool in make openroad yosys python3 /usr/bin/time; do
    command -v "$tool" >/dev/null || { echo "run.sh: missing tool $tool" >&2; exit 1; }
done
test -n "${FLOW_HOME:-}" && test -f "$FLOW_HOME/Makefile" || { echo "run.sh: no flow under FLOW_HOME" >&2; exit 1; }
test -n "${PDK_ROOT:-}" || { echo "run.sh: PDK_ROOT is not set" >&2; exit 1; }

# Start from an empty work folder, inside signoff's run folder when there is one
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
rm -rf "$work"
mkdir -p "$work/steps"

# Run on three threads, or fewer on a smaller machine. signoff sets NUM_CORES=1 and OMP_NUM_THREADS=1 for
# every bench, so the flow's own count comes from IWASHI_FLOW_THREADS, and the machine's is counted without
# OMP_NUM_THREADS, which nproc would otherwise obey.
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
export NUM_CORES=${IWASHI_FLOW_THREADS:-$(( cores < 3 ? cores : 3 ))}
export OMP_NUM_THREADS=$NUM_CORES
export TMPDIR=/tmp
lane=iwashi_lane
declare -A config=([block]=$root/flow/$lane/config.mk [top]=$root/flow/config.mk)
declare -A name=([block]=$lane [top]=iwashi_logic)
times=$work/times.txt

# Time one step of one design, with its child processes and its largest resident size
step() {
    local design=$1 stage=$2 label=$3
    shift 3
    local log=$work/steps/${design}_$label.log
    echo "flow: $design $label"
    /usr/bin/time -a -o "$times" \
        -f "design = $design stage = $stage cpu_user_s = %U cpu_system_s = %S wall_s = %e peak_kb = %M" \
        "$@" > "$log" 2>&1 \
        || { tail -n 30 "$log" >&2; echo "run.sh: $design $label failed, see $log" >&2; exit 1; }
}

# Run one target of the stock flow for one design as a timed step
flow_step() {
    local design=$1 stage=$2 label=$3
    step "$design" "$stage" "$label" \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="${config[$design]}" WORK_HOME="$work" "${@:4}"
}

# Take one design from RTL to the final layout
harden() {
    local design=$1
    flow_step "$design" synthesis synthesis synth
    flow_step "$design" floorplan floorplan floorplan
    flow_step "$design" place place place
    flow_step "$design" cts cts cts
    flow_step "$design" global_route global_route grt
    flow_step "$design" detailed_route detailed_route route
    flow_step "$design" finish finish finish
}

# Harden the lane block
echo "flow: $NUM_CORES threads in $work"
harden block

# Write each corner's view of the block in a session of its own, since one session writes the slow corner's
# delays into both
for corner in fast slow; do
    flow_step block abstract "abstract_$corner" do-generate_abstract CORNERS=$corner
done

# Give the top a copy of the block's abstract with the gate area that each input drives inside the block, so
# that its antenna check and repair see the gates behind the block's pins, and the slow view under the typical
# name for synthesis
block_results=$work/results/sky130hd/$lane/base
views=$work/lane_views
mkdir -p "$views"
declare -A supply=([slow]=1.60 [fast]=1.95)
for corner in slow fast; do
    grep -Eq "^ *nom_voltage *: *${supply[$corner]};" "$block_results/${lane}_$corner.lib" \
        || { echo "run.sh: the block's $corner view is not at ${supply[$corner]} V" >&2; exit 1; }
done
cp "$block_results/${lane}_slow.lib" "$views/${lane}_typ.lib"
python3 flow/gate_area.py --abstract "$block_results/$lane.lef" --netlist "$block_results/6_final.v" \
    --cell-lef "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef" --module "$lane" \
    --output "$views/$lane.lef"

# Harden the top around eight lane blocks
harden top

# Time each routed design at each Liberty corner alone, with the block's own view of that corner in the top,
# and check its antennas
for design in block top; do
    results=$work/results/sky130hd/${name[$design]}/base
    for corner in slow fast; do
        variable=${corner^^}_LIB_FILES
        liberty=$(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="${config[$design]}" WORK_HOME="$work" \
            "print-$variable" | sed -n "s/^$variable: //p")
        test -n "$liberty" || { echo "run.sh: no $variable for the $design" >&2; exit 1; }
        for file in $liberty; do
            test -f "$file" || { echo "run.sh: missing Liberty $file" >&2; exit 1; }
        done
        FLOW_RESULTS=$results FLOW_LIBERTY=$liberty \
            step "$design" timing "slack_$corner" openroad -no_init -exit "$root/flow/slack.tcl"
    done
    FLOW_RESULTS=$results step "$design" timing antenna openroad -no_init -exit "$root/flow/antenna.tcl"
done

# Print the figures
arguments=()
for design in block top; do
    results=$work/results/sky130hd/${name[$design]}/base
    reports=$work/reports/sky130hd/${name[$design]}/base
    logs=$work/logs/sky130hd/${name[$design]}/base
    arguments+=(--$design-synth-stat "$reports/synth_stat.txt" --$design-sdc "$results/6_final.sdc"
        --$design-route-metrics "$logs/5_2_route.json" --$design-drc "$reports/5_route_drc.rpt"
        --$design-antenna "$work/steps/${design}_antenna.log"
        --$design-slack slow="$work/steps/${design}_slack_slow.log"
        --$design-slack fast="$work/steps/${design}_slack_fast.log")
done
python3 flow/report.py --block-name "$lane" "${arguments[@]}" --times "$times"
