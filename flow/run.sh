#!/usr/bin/env bash
# ORFS on tda_ctrl, from synthesis to the routed, finished design and the kit's DRC
set -euo pipefail

cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in yosys openroad klayout; do
  command -v $tool > /dev/null || { echo "run.sh: $tool is not on PATH"; exit 1; }
done

work=$PWD/build/flow
rm -rf "$work"
mkdir -p "$work/home" "$work/tmp"
mkdir -m 700 "$work/runtime"

# Keep the settings that KLayout and Qt write, and Yosys' temporary files, under build/flow
HOME=$work/home XDG_RUNTIME_DIR=$work/runtime TMPDIR=$work/tmp \
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  finish drc > "$work/flow.log" 2>&1 \
  || { tail -n 20 "$work/flow.log"; echo "run.sh: the flow failed, see build/flow/flow.log"; exit 1; }

python3 flow/report.py
