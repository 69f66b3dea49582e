#!/bin/sh
# Trim decoder through the stock OpenROAD flow, synthesis to the finished layout.
# Usage: flow/run.sh WORK_FOLDER   (results, reports and logs go under it)
set -eu

if [ $# -ne 1 ]; then
  echo "usage: $0 WORK_FOLDER" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"

design_dir=$(cd "$(dirname "$0")/trim_decoder" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# Serial make: with -j 2 this ORFS stops at 2_1_floorplan.sdc, which no rule makes
exec make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$design_dir/config.mk" \
  WORK_HOME="$work" \
  finish
