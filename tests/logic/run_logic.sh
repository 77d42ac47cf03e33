#!/bin/bash
# Logic bench: the logic closed around the real-number model at the typical corner
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

iverilog -g2012 -o "$work/tb_logic.vvp" "$root"/model/sulma_*.sv "$root"/rtl/*.sv "$root/tests/logic/tb_logic.sv"
vvp -n "$work/tb_logic.vvp" +params="$root/tests/cases/model_tt.params" > "$work/tb_logic.log"

# runt assertions are counted per case as failures; their own lines stay in the log
grep -v '^ASSERTION runt' "$work/tb_logic.log" || true

# figures only from a run that reached its end
summary=$(grep -E '^logic bench finished: failures [0-9]+ cases [0-9]+ listed_misses [0-9]+$' "$work/tb_logic.log") || {
  echo "logic bench: the simulation did not finish" >&2
  exit 1
}
read -r failures cases listed <<< "$(echo "$summary" | sed -E 's/.*failures ([0-9]+) cases ([0-9]+) listed_misses ([0-9]+)/\1 \2 \3/')"
echo "failures = $failures"
echo "cases = $cases"
echo "listed_misses = $listed"
