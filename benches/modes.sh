#!/usr/bin/env bash
# Loss of reference and every mode change on the whole core at one corner
set -euo pipefail
PYTHONPATH=$(pwd) exec python3 -m sulma.modes_bench "$@"
