#!/usr/bin/env bash
set -euo pipefail
source benches/logic/finish.sh

# OUTPUT FOLDER
output_folder logic

# BUILD
# The build log stays in the folder and is shown only on a failure, because
# signoff reads every "name = number" line that the command prints.
command -v verilator > /dev/null || { echo "run_logic: verilator is not on PATH" >&2; exit 1; }
if ! verilator --binary --timing -j 1 --top-module sar_cal_tb --Mdir "$out/obj" -o sar_cal_tb \
    benches/logic/sar_cal_tb.sv rtl/sar_cal.sv > "$out/build.log" 2>&1; then
  tail -30 "$out/build.log" >&2
  echo "run_logic: the bench did not build, see $out/build.log" >&2
  exit 1
fi

# RUN
finish sar_cal_tb failures "$out/obj/sar_cal_tb"
