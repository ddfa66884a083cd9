#!/usr/bin/env bash
set -euo pipefail

# OUTPUT FOLDER
out=${SIGNOFF_DIR:-}
if [[ -z $out ]]; then
  mkdir -p build
  out=$(mktemp -d build/logic_reset.XXXXXX)
fi
mkdir -p "$out"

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
status=0
vvp -n "$out/sar_cal_reset_tb.vvp" > "$out/sim.log" 2>&1 || status=$?
cat "$out/sim.log"
if (( status != 0 )); then
  echo "run_reset: vvp exited with status $status" >&2
  exit 1
fi
if ! grep -q '^sar_cal_reset_tb end$' "$out/sim.log"; then
  echo "run_reset: the bench stopped before its end" >&2
  exit 1
fi
if [[ $(grep -cE '^unknown_outputs = [0-9]+$' "$out/sim.log") != 1 ]]; then
  echo "run_reset: the bench did not print exactly one unknown_outputs line" >&2
  exit 1
fi
