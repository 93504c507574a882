#!/bin/sh
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"

# Every run starts clean, so a report can never come from an earlier run.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

# The run is named in the decode table that `make decode-table` writes from it.
if commit=$(git -C "$root" rev-parse --short HEAD 2>/dev/null); then
  source="commit $commit"
  git -C "$root" diff --quiet HEAD -- rtl flow || source="$source with changes to rtl/ or flow/"
else
  source="a tree outside git"
fi
mkdir -p "$work"
echo "$source" > "$work/source.txt"

# The flow's tools may write under HOME, which stays inside the clone.
export HOME="$work/home"
mkdir -p "$HOME"

make --no-print-directory -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  PROJECT_DIR="$root" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1 || {
  tail -40 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
}

# The kit's cells at ss_cold against ss_hot, which has the slow Liberty.
tclsh "$root/benches/cell_ratio.tcl" > "$work/cell_ratio.txt"

variant=ihp-sg13g2/nectime_enc/base
tclsh "$root/meas/flow.tcl" "$work/reports/$variant/6_corners.rpt" "$work/logs/$variant/5_2_route.json" \
  "$work/cell_ratio.txt" "$root/meas/decode_delay.txt"
