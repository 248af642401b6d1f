#!/usr/bin/env bash
# ============================================================================
# run.sh  Cedrin logic through the stock OpenROAD flow
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${CEDRIN_FLOW_WORK:-$root/build/flow}

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "run.sh: FLOW_HOME does not name the OpenROAD flow" >&2
  exit 1
fi

# The flow writes some files into its working folder, so it runs in build/
mkdir -p "$work"
cd "$work"

make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="$(nproc)" \
  "${@:-finish}"
