#!/usr/bin/env bash
# Runs pll_ctrl through the stock ORFS flow into a fresh build/flow/. Given targets (such as
# print-SLOW_LIB_FILES), it runs those alone and keeps the last results.
set -euo pipefail

cd "$(dirname "$0")/.."
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "missing \$FLOW_HOME/Makefile" >&2; exit 1; }

work=$PWD/build/flow
if [ $# -eq 0 ]; then
    rm -rf "$work"
fi
mkdir -p "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" "$@"
