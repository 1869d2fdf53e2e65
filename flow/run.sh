#!/usr/bin/env bash
# usage: flow/run.sh [WORK_FOLDER] [ORFS_TARGET]
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"
target="${2:-finish}"

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# a make above this one (make test runs -j3) would hand its jobserver and flags to the stock flow,
# whose rules then fail to find their own targets
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEFILES
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
  NUM_CORES=2 "$target"
