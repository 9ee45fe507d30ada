#!/usr/bin/env bash
# Lane logic through the stock OpenROAD flow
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
mkdir -p "$work"

# Run on three threads, or fewer on a smaller machine. signoff sets NUM_CORES=1 for every bench, so the
# flow's own count comes from IWASHI_FLOW_THREADS.
cores=$(nproc)
export NUM_CORES=${IWASHI_FLOW_THREADS:-$(( cores < 3 ? cores : 3 ))}
export TMPDIR=/tmp
results=$work/results/sky130hd/iwashi_logic/base
reports=$work/reports/sky130hd/iwashi_logic/base
logs=$work/logs/sky130hd/iwashi_logic/base
times=$work/times.txt

flow_make=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
timed=(/usr/bin/time -a -o "$times" -f "cpu_user_s = %U cpu_system_s = %S wall_s = %e")

# Run the flow to the final layout
echo "flow: synthesis to finish on $NUM_CORES threads in $work"
"${timed[@]}" "${flow_make[@]}" > "$work/make.log" 2>&1 \
    || { tail -n 30 "$work/make.log" >&2; echo "run.sh: the flow failed" >&2; exit 1; }

# Time the routed design at each Liberty corner alone
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$("${flow_make[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    test -f "$liberty" || { echo "run.sh: no single Liberty file in $variable" >&2; exit 1; }
    echo "flow: timing at the $corner corner"
    FLOW_RESULTS=$results FLOW_LIBERTY=$liberty \
        "${timed[@]}" openroad -no_init -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 \
        || { tail -n 20 "$work/slack_$corner.log" >&2; echo "run.sh: timing failed at $corner" >&2; exit 1; }
done

# Print the figures
python3 flow/report.py --synth-stat "$reports/synth_stat.txt" --sdc "$results/6_final.sdc" \
    --route-metrics "$logs/5_2_route.json" --drc "$reports/5_route_drc.rpt" \
    --slack slow="$work/slack_slow.log" --slack fast="$work/slack_fast.log" --times "$times"
