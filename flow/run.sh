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

# Keep the settings that KLayout and Qt write, and Yosys' temporary files, under build/flow
run_flow() {
  rm -rf "$work"
  mkdir -p "$work/home" "$work/tmp"
  mkdir -m 700 "$work/runtime"
  HOME=$work/home XDG_RUNTIME_DIR=$work/runtime TMPDIR=$work/tmp \
  timeout --kill-after=30 "$1" make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish drc > "$work/flow.log" 2>&1
}

# Stop a stuck run after 15 minutes and run it once more: in the CI run of 61e2f78, under
# full load, Yosys and its ABC child deadlocked on their pipe (each waiting to read, no CPU
# for 16 minutes). A whole run takes 5 to 6 minutes.
status=0
run_flow 900 || status=$?
if [ "$status" -eq 124 ] || [ "$status" -eq 137 ]; then
  echo "run.sh: the flow stopped after 15 minutes; running it once more"
  status=0
  run_flow 900 || status=$?
fi
if [ "$status" -ne 0 ]; then
  tail -n 20 "$work/flow.log"
  echo "run.sh: the flow failed (exit $status), see build/flow/flow.log"
  exit 1
fi

python3 flow/report.py
