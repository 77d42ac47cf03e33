#!/bin/bash
# Icarus reset test of the logic
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

iverilog -g2012 -o "$work/tb_reset.vvp" "$root"/rtl/*.sv "$root/tests/logic/tb_reset.sv"
vvp -n "$work/tb_reset.vvp" > "$work/tb_reset.log"
cat "$work/tb_reset.log"

summary=$(grep -E '^reset test finished: unknowns [0-9]+ checks [0-9]+$' "$work/tb_reset.log") || {
  echo "reset test: the simulation did not finish" >&2
  exit 1
}
unknowns=$(echo "$summary" | sed -E 's/.*unknowns ([0-9]+) checks.*/\1/')
echo "reset_unknowns = $unknowns"
