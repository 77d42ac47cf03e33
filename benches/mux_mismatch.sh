#!/usr/bin/env bash
# Injection offset with the kit's mismatch, one seed at one corner
set -euo pipefail
PYTHONPATH=$(pwd) exec python3 -m sulma.mismatch_bench "$@"
