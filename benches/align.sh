#!/usr/bin/env bash
# Reference phases after the counter is aligned on a line that runs free, at one corner
set -euo pipefail
PYTHONPATH=$(pwd) exec python3 -m sulma.align_bench "$@"
