#!/usr/bin/env bash
set -euo pipefail

# OUTPUT FOLDER
out=${SIGNOFF_DIR:-}
if [[ -z $out ]]; then
  mkdir -p build
  out=$(mktemp -d build/logic.XXXXXX)
fi
mkdir -p "$out"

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
status=0
"$out/obj/sar_cal_tb" > "$out/sim.log" 2>&1 || status=$?
cat "$out/sim.log"
if (( status != 0 )); then
  echo "run_logic: the bench exited with status $status" >&2
  exit 1
fi
if ! grep -q '^sar_cal_tb end$' "$out/sim.log"; then
  echo "run_logic: the bench stopped before its end" >&2
  exit 1
fi
if [[ $(grep -cE '^failures = [0-9]+$' "$out/sim.log") != 1 ]]; then
  echo "run_logic: the bench did not print exactly one failures line" >&2
  exit 1
fi
