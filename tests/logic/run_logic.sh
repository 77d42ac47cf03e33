#!/bin/bash
# Logic bench: the logic closed around the real-number model, once on each corner's parameter file
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

iverilog -g2012 -o "$work/tb_logic.vvp" "$root"/model/sulma_*.sv "$root"/rtl/*.sv "$root/tests/logic/tb_logic.sv"

total_failures=0
total_cases=0
total_listed=0
for corner in tt ss ff; do
  log="$work/tb_logic_$corner.log"
  vvp -n "$work/tb_logic.vvp" +params="$root/model/params/$corner.params" > "$log"

  # runt assertions are counted per case as failures; their own lines stay in the log
  grep -v '^ASSERTION runt' "$log" || true

  # figures only from a run that reached its end
  summary=$(grep -E '^logic bench finished: failures [0-9]+ cases [0-9]+ listed_misses [0-9]+$' "$log") || {
    echo "logic bench: the simulation with the $corner parameters did not finish" >&2
    exit 1
  }
  read -r failures cases listed <<< "$(echo "$summary" | sed -E 's/.*failures ([0-9]+) cases ([0-9]+) listed_misses ([0-9]+)/\1 \2 \3/')"
  echo "failures_$corner = $failures"
  echo "listed_misses_$corner = $listed"
  total_failures=$((total_failures + failures))
  total_cases=$((total_cases + cases))
  total_listed=$((total_listed + listed))
done

echo "failures = $total_failures"
echo "cases = $total_cases"
echo "listed_misses = $total_listed"
