#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  qpll_ctrl through the stock OpenROAD flow to a routed block
# ---------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
out=${1:-$here/../build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Every run starts clean, so that no report is left from an earlier one.
rm -rf "$out"/logs "$out"/objects "$out"/reports "$out"/results

export TMPDIR=/tmp
cd "$out"
make -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$out" NUM_CORES="${FLOW_CORES:-2}" finish
