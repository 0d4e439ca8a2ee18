#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

# the stock flow stays read-only, so every run folder goes under build/flow;
# two cores are enough for 16 flops and leave the rest of a shared machine free
make -C "$FLOW_HOME" --no-print-directory \
  NUM_CORES="${NUM_CORES:-2}" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  RECODER_ROOT="$root" \
  WORK_HOME="$work" \
  "$@" >"$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  exit 1
}
