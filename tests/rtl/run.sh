#!/usr/bin/env bash
# Unit tests of the lane logic in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
run="$root/build/runs/rtl-test"
mkdir -p "$run"
rtl="$root/rtl"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "rtl-test: $tool not found" >&2; exit 1; }
done

# Run one bench and require its pass line
run_bench() {
  local name=$1; shift
  echo "rtl-test: $name"
  iverilog -g2012 -o "$run/$name.vvp" "$@"
  vvp -n "$run/$name.vvp" | tee "$run/$name.out"
  grep -q "^$name: failures = 0$" "$run/$name.out"
}

run_bench prbs "$rtl/iwashi_pkg.sv" "$root/tests/rtl/prbs_tb.sv"
run_bench rx_lane "$rtl/iwashi_pkg.sv" "$rtl/iwashi_sync.sv" "$rtl/iwashi_rx_fifo.sv" \
  "$rtl/iwashi_rx_lane.sv" "$root/tests/rtl/rx_lane_tb.sv"
run_bench walk "$rtl/iwashi_sync.sv" "$rtl/iwashi_trim_walk.sv" "$root/tests/rtl/walk_tb.sv"
run_bench group "$rtl/iwashi_pkg.sv" "$rtl/iwashi_sync.sv" "$rtl/iwashi_tx.sv" "$rtl/iwashi_rx_fifo.sv" \
  "$rtl/iwashi_rx_lane.sv" "$rtl/iwashi_trim_walk.sv" "$rtl/iwashi_train_lane.sv" "$rtl/iwashi_lane.sv" "$rtl/iwashi_logic.sv" \
  "$root/tests/rtl/group_tb.sv"

# Train 8 lanes on a behavioural lane when asked; it simulates about 110 us
if [ "${1:-}" = "--train" ]; then
  run_bench train "$rtl/iwashi_pkg.sv" "$rtl/iwashi_sync.sv" "$rtl/iwashi_tx.sv" "$rtl/iwashi_rx_fifo.sv" \
    "$rtl/iwashi_rx_lane.sv" "$rtl/iwashi_trim_walk.sv" "$rtl/iwashi_train_lane.sv" "$rtl/iwashi_lane.sv" "$rtl/iwashi_logic.sv" \
    "$root/tests/rtl/train_tb.sv"
fi
echo "rtl-test: passed"
