#!/usr/bin/env bash
# Carry of the injection and slip after a park, on the delay line at one corner
set -euo pipefail
PYTHONPATH=$(pwd) exec python3 -m sulma.line_lap "$@"
