#!/bin/sh
set -eu

here=$(cd "$(dirname "$0")" && pwd)
work=$1
shift

exec make --no-print-directory -C "$FLOW_HOME" \
  DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
