#!/usr/bin/env bash
# Takes rf_ctrl through the kit's stock OpenROAD flow into the folder given, one thread.
set -euo pipefail

work="$1"
root="$(cd "$(dirname "$0")/../.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
[ -f "$flow_home/Makefile" ] || { echo "run_flow.sh: no OpenROAD flow in $flow_home" >&2; exit 1; }

mkdir -p "$work"
rm -rf "$work"/results "$work"/logs "$work"/objects "$work"/reports
if ! make -C "$flow_home" DESIGN_CONFIG="$root/logic/flow/config.mk" WORK_HOME="$(cd "$work" && pwd)" \
     RF_ROOT="$root" NUM_CORES=1 > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  exit 1
fi
