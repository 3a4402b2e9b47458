#!/bin/sh
# Runs the logic through ORFS. Usage: flow/run.sh [WORK_FOLDER [ORFS targets]]
set -e
source_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
[ $# -gt 0 ] && shift

# make runs in the work folder, so files that the tools drop beside them stay out of the kit's tree
cd "$work"
export TMPDIR=/tmp
exec make -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" \
  DESIGN_CONFIG="$source_dir/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=4 \
  "$@"
