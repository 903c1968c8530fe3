#!/bin/bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# FRESH RUN
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results

# FLOW
start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 > flow.log 2>&1; then
    tail -n 30 flow.log
    echo "flow failed, see $work/flow.log"
    exit 1
fi
echo "flow took $((SECONDS - start)) s"
