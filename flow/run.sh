#!/usr/bin/env bash
# usage: flow/run.sh [WORK_FOLDER] [ORFS_TARGET]
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"
target="${2:-finish}"

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
  NUM_CORES=2 "$target"
