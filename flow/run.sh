#!/bin/sh
# usage: flow/run.sh RUN_FOLDER [TARGET...]
set -eu
[ $# -ge 1 ] || { echo "usage: $0 RUN_FOLDER [TARGET...]" >&2; exit 2; }
source_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
run_dir=$(cd "$1" && pwd)
shift

# yosys's abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

cd "$run_dir"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$source_dir/config.mk" \
    WORK_HOME="$run_dir" NUM_CORES="${NUM_CORES:-2}" "$@"
