#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"

# abc hangs with a dumb terminal and a long TMPDIR.
export TMPDIR=/tmp TERM=xterm

flow() {
  make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/wralin_seq/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    "$@"
}

# Other targets, such as print-RESULTS_DIR, go to the flow as they are.
if [ "$#" -gt 0 ]; then
  flow --no-print-directory "$@"
  exit
fi

# A whole run starts from nothing, so no report of an earlier run is read.
rm -rf "$work"
mkdir -p "$work"
flow finish drc
