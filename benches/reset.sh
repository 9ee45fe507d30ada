#!/usr/bin/env bash
# Reset test of the lane logic in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
# Work in signoff's run folder, so that two runs never share one
run="${SIGNOFF_DIR:-$root/build/runs/reset}"
mkdir -p "$run"

for tool in iverilog vvp /usr/bin/time; do
  command -v "$tool" > /dev/null || { echo "reset: $tool not found" >&2; exit 1; }
done

# Compile the logic with its bench
echo "reset: compiling"
# Each tool runs under GNU time, which writes its largest resident size in kB
rm -f "$run/compile.rss" "$run/simulate.rss"
/usr/bin/time -f "%M" -o "$run/compile.rss" iverilog -g2012 -o "$run/reset.vvp" \
  "$root"/rtl/iwashi_pkg.sv "$root"/rtl/iwashi_sync.sv "$root"/rtl/iwashi_tx.sv \
  "$root"/rtl/iwashi_rx_fifo.sv "$root"/rtl/iwashi_rx_lane.sv "$root"/rtl/iwashi_trim_walk.sv \
  "$root"/rtl/iwashi_train_lane.sv "$root"/rtl/iwashi_lane.sv "$root"/rtl/iwashi_logic.sv "$root"/benches/reset_tb.sv

# Simulate, and fail only when the simulation printed no figures
# The figures are judged by the sign-off rows reset_unknown and reset_checked.
echo "reset: simulating"
/usr/bin/time -f "%M" -o "$run/simulate.rss" vvp -n "$run/reset.vvp" | tee "$run/reset.out"

for name in unknown_outputs outputs_checked; do
  if ! grep -q "^$name = [0-9][0-9]*$" "$run/reset.out"; then
    echo "reset: the bench printed no $name" >&2
    exit 1
  fi
done
echo "reset: simulation finished"

# Report CPU time, this shell and its children, and the larger resident size of the two tools
# times runs in this shell, because a subshell starts its own count at zero.
times > "$run/times"
awk '{ for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } }
     END { printf "cpu_s = %.1f\n", total }' "$run/times"
cat "$run/compile.rss" "$run/simulate.rss" | awk '
  /^[0-9]+$/ { count++; if ($1 > peak) peak = $1 }
  END { if (count != 2) { print "reset: no resident size from GNU time" > "/dev/stderr"; exit 1 }
        printf "peak_mb = %.0f\n", peak / 1024 }'
