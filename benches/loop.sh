#!/usr/bin/env bash
# Closed-loop run of the whole MDLL on transistors at one corner and reference frequency
set -euo pipefail
PYTHONPATH=$(pwd) exec python3 -m sulma.loop_bench "$@"
