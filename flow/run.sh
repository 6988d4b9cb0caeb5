#!/usr/bin/env bash
# Run the stock ORFS flow on trim_ctrl: flow/run.sh WORK_HOME (a folder under build/)
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: flow/run.sh WORK_HOME" >&2; exit 2; }
[ -d "${FLOW_HOME:-}" ] || { echo "flow: FLOW_HOME is not a folder" >&2; exit 1; }
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
export TMPDIR=/tmp
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
