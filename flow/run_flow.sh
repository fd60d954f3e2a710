#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh  sram_ctrl through the stock ORFS flow
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}

mkdir -p "$work"
make --no-print-directory -C "${FLOW_HOME:-/opt/orfs/flow}" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "${@:-finish}"
