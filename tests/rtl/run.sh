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
echo "rtl-test: passed"
