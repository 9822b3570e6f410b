#!/usr/bin/env bash
# usage: flow/run.sh RUN_DIR [make targets]; CNT_PERIOD_PS overrides the cnt period of the SDC
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${1:-$root/build/flow/run}")
shift || true
mkdir -p "$run"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" FLOW_VARIANT=base \
  NUM_CORES=4 TMPDIR=/tmp "${@:-finish}" > "$run/flow.log" 2>&1 || {
  tail -30 "$run/flow.log"
  exit 1
}
