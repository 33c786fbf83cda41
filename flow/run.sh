#!/bin/sh
# pll_logic through the stock flow, into build/flow or $SIGNOFF_DIR/flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}}
work=${work:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"

# A run starts afresh unless it names its own targets.
if [ $# -eq 0 ]; then
  rm -rf "$work"
  set -- finish
fi
mkdir -p "$work"
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-2}" "$@"
