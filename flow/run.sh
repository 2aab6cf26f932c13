#!/usr/bin/env bash
# The decimator through the stock ORFS flow (sky130hd): synthesis to detailed route and the final
# report (6_final.odb, 6_final.spef), at the slow and fast corners, all of it under BUILD_DIR.
# Usage: flow/run.sh BUILD_DIR    (NUM_CORES from the environment, default 2)
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 BUILD_DIR" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

flow=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow")
work=$(realpath -m "$1")

# never into the kit's flow, nor into the repository's tracked folders (its build/ is ignored)
case "$work/" in
  "$(realpath "$FLOW_HOME")"/*) echo "run.sh: $work is inside FLOW_HOME" >&2; exit 2 ;;
  "$(realpath "$root")/build/"*) ;;
  "$(realpath "$root")"/*) echo "run.sh: $work is inside the repository but not under build/" >&2; exit 2 ;;
esac
mkdir -p "$work"

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

# a fresh run each time: make does not see a change of config.mk
for part in logs objects reports results; do
  rm -rf "$work/$part/sky130hd/decimator/base"
done

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
  "$work/logs/sky130hd/decimator/base/6_report.log"
