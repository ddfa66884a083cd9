#!/usr/bin/env bash
set -euo pipefail
source benches/logic/finish.sh

# OUTPUT FOLDER
output_folder logic_reset

# BUILD
for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "run_reset: $tool is not on PATH" >&2; exit 1; }
done
if ! iverilog -g2012 -o "$out/sar_cal_reset_tb.vvp" \
    benches/logic/sar_cal_reset_tb.sv rtl/sar_cal.sv > "$out/build.log" 2>&1; then
  tail -30 "$out/build.log" >&2
  echo "run_reset: the bench did not build, see $out/build.log" >&2
  exit 1
fi

# RUN
finish sar_cal_reset_tb unknown_outputs vvp -n "$out/sar_cal_reset_tb.vvp"
