#!/usr/bin/env bash
set -euo pipefail
source benches/logic/finish.sh

# OUTPUT FOLDER
output_folder logic

# BUILD
# The build log stays in the folder and is shown only on a failure, because
# signoff reads every "name = number" line that the command prints. The bench
# releases reset after delays computed at run time, some of them zero. Its C++
# is compiled unoptimised, which halves the build and leaves a run of about a
# second.
command -v verilator > /dev/null || { echo "run_logic: verilator is not on PATH" >&2; exit 1; }
if ! verilator --binary --timing --sched-zero-delay -j 1 --top-module sar_cal_tb --Mdir "$out/obj" -o sar_cal_tb \
    -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
    benches/logic/sar_cal_tb.sv rtl/sar_cal.sv > "$out/build.log" 2>&1; then
  tail -30 "$out/build.log" >&2
  echo "run_logic: the bench did not build, see $out/build.log" >&2
  exit 1
fi

# RUN
finish sar_cal_tb failures "$out/obj/sar_cal_tb"
