#!/usr/bin/env bash
# lr_chop_clock through the kit's stock OpenROAD flow; results under build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"

mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/logic/flow/config.mk" \
  LOGIC_DIR="$root/logic" \
  WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-4}" \
  "${@:-finish}"
