#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh          gazquad_ctrl through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# Every run starts empty, so no report of an earlier run is read.
case "$work" in
    "$root"/build/*) ;;
    *) echo "run.sh: the work folder must lie under $root/build" >&2; exit 2 ;;
esac
rm -rf "$work"
mkdir -p "$work"

# The sign-off run starts the flow last, when most cores have gone idle. Four
# threads routed exactly the same database as one (same stage hashes from
# detailed routing on, same reports) in half the wall time.
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=4 all
