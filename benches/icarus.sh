#!/usr/bin/env bash
# Command bench: one SystemVerilog testbench in Icarus.
# Usage: benches/icarus.sh TOP FIGURE SOURCE...
set -euo pipefail

top=$1
figure=$2
shift 2
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$out"

rm -f "$out/$top.vvp" "$out/$top.log"
iverilog -g2012 -o "$out/$top.vvp" -s "$top" "$@"

status=0
vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1 || status=$?
cat "$out/$top.log"
if [ "$status" -ne 0 ]; then
  echo "$top: vvp exited with status $status" >&2
  exit 1
fi

# the figure must be the last one printed
last=$(grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$out/$top.log" | tail -n 1 || true)
if ! [[ $last =~ ^$figure\ =\ [0-9]+$ ]]; then
  echo "$top: the run did not end with a line '$figure = N'" >&2
  exit 1
fi
