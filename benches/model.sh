#!/usr/bin/env bash
# Block parameters at the corner, then lock time, bandwidth and peaking from the real-number model
set -euo pipefail
PYTHONPATH=$(pwd) exec python3 -m sulma.model_bench "$@"
