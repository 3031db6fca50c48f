#!/bin/sh
# Controller flow on sky130hd
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Point TMPDIR at /tmp, because abc in Yosys hangs under a long temporary path
export TMPDIR=/tmp
export TERM=${TERM:-xterm}

echo "run.sh: flow of narzoom_ctrl into $work"
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish
echo "run.sh: done"
