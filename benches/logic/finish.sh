# Run folder: signoff's, or a new one under build/ for a run by hand.
# Usage: output_folder NAME
output_folder() {
  out=${SIGNOFF_DIR:-}
  if [[ -z $out ]]; then
    mkdir -p build
    out=$(mktemp -d "build/$1.XXXXXX")
  fi
  mkdir -p "$out"
}

# Runs a built bench, shows its output and fails unless it reached its end
# marker and printed its figure exactly once.
# Usage: finish NAME FIGURE COMMAND...
finish() {
  local name=$1 figure=$2 status=0
  shift 2
  "$@" > "$out/sim.log" 2>&1 || status=$?
  cat "$out/sim.log"
  if (( status != 0 )); then
    echo "$name: the bench exited with status $status" >&2
    exit 1
  fi
  if ! grep -q "^$name end\$" "$out/sim.log"; then
    echo "$name: the bench stopped before its end" >&2
    exit 1
  fi
  if [[ $(grep -cE "^$figure = [0-9]+\$" "$out/sim.log") != 1 ]]; then
    echo "$name: the bench did not print exactly one $figure line" >&2
    exit 1
  fi
}
