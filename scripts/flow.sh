#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
work="$root/build/flow"

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

# the stock makefile does not watch its design config, so a changed one starts afresh
if ! cmp -s flow/config.mk "$work/config.mk"; then
    rm -rf "$work"
    mkdir -p "$work"
    cp flow/config.mk "$work/config.mk"
fi

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" route finish \
        > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "error: the flow failed, see build/flow/flow.log" >&2
    exit 1
fi

python3 -m noomix.flow "$work/logs/ihp-sg13g2/tm_decode/base"
