#!/usr/bin/env bash
# caetia_ctrl through the kit's stock OpenROAD flow (sky130hd, slow and fast corners), then its three figures.
# Usage: bash flow/run.sh [WORK]. WORK, else $FLOW_WORK, else $SIGNOFF_DIR/flow, holds every output of the run;
# inside the project it must lie under build/. The flow's own LVS is left out: sign-off's LVS is the one that counts.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${FLOW_WORK:-${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}}}
[ -n "$work" ] || { echo "flow: no work folder (argument, FLOW_WORK or SIGNOFF_DIR)" >&2; exit 2; }
mkdir -p "$work"
work=$(cd "$work" && pwd)
case "$work/" in
  "$root/build/"*) ;;
  "$root/"*) echo "flow: $work lies in the project outside build/" >&2; exit 2 ;;
esac

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# Yosys's abc hangs where TERM is unset or dumb, or TMPDIR is long.
export TMPDIR=/tmp
case "${TERM:-dumb}" in dumb) export TERM=xterm ;; esac

# A reused folder starts empty, so that every figure comes from this run.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

start=$(date +%s)
status=0
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" CAETIA_ROOT="$root" \
  NUM_CORES=1 finish > "$work/flow.log" 2>&1 || status=$?
echo "flow: make exited $status after $(( $(date +%s) - start )) s; log in $work/flow.log" >&2
if [ "$status" -ne 0 ]; then
  tail -n 30 "$work/flow.log" >&2
  exit 1
fi

design=sky130hd/caetia_ctrl/base
python3 "$root/flow/figures.py" "$work/logs/$design" "$work/reports/$design" "$work/results/$design"
