#!/usr/bin/env bash
# pll_ctrl through the stock OpenROAD flow into build/flow; NUM_CORES sets the threads (2 by default)
set -euo pipefail
project=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"

make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$project/flow/config.mk" PROJECT_DIR="$project" WORK_HOME="$project/build/flow" \
    NUM_CORES="${NUM_CORES:-2}" "${@:-finish}"
