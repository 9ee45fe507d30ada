#!/usr/bin/env bash
# Reset test of the lane logic in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run="$root/build/runs/reset"
mkdir -p "$run"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "reset: $tool not found" >&2; exit 1; }
done

# Compile the logic with its bench
echo "reset: compiling"
iverilog -g2012 -o "$run/reset.vvp" \
  "$root"/rtl/iwashi_pkg.sv "$root"/rtl/iwashi_sync.sv "$root"/rtl/iwashi_tx.sv \
  "$root"/rtl/iwashi_rx_fifo.sv "$root"/rtl/iwashi_rx_lane.sv "$root"/rtl/iwashi_trim_walk.sv \
  "$root"/rtl/iwashi_train_lane.sv "$root"/rtl/iwashi_logic.sv "$root"/benches/reset_tb.sv

# Simulate, then insist on both figures
echo "reset: simulating"
vvp -n "$run/reset.vvp" | tee "$run/reset.out"

unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$run/reset.out")
checked=$(sed -n 's/^outputs_checked = \([0-9][0-9]*\)$/\1/p' "$run/reset.out")
if [ -z "$unknown" ] || [ -z "$checked" ]; then
  echo "reset: the bench printed no figures" >&2
  exit 1
fi
if [ "$unknown" -ne 0 ] || [ "$checked" -lt 64 ]; then
  echo "reset: failed" >&2
  exit 1
fi
echo "reset: passed"
