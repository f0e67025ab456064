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

# Keep the settings that KLayout and Qt write under build/flow. Leave Yosys' temporary
# files in /tmp: with TMPDIR at build/flow/tmp of a clone in /tmp/ci/maiden-stretch, its
# ABC pass hung at every try (Yosys waiting for ABC's answer, ABC for its input), and not
# with TMPDIR at /tmp; Yosys makes and removes its own folder there.
rm -rf "$work"
mkdir -p "$work/home"
mkdir -m 700 "$work/runtime"
HOME=$work/home XDG_RUNTIME_DIR=$work/runtime TMPDIR=/tmp \
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  finish drc > "$work/flow.log" 2>&1 \
  || { tail -n 20 "$work/flow.log"; echo "run.sh: the flow failed, see build/flow/flow.log"; exit 1; }

python3 flow/report.py
