#!/usr/bin/env bash
# the kit's stock OpenROAD flow on the search, from the RTL, at the kit's slow and fast corners
set -euo pipefail
root=$PWD
dir=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:?FLOW_HOME unset (the ORFS flow folder)}
cores=${FLOW_CORES:-2}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)

# every run starts from the RTL
rm -rf "$dir/orfs"
mkdir -p "$dir/orfs"

status=0
make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$dir/orfs" BEGZETA_ROOT="$root" NUM_CORES="$cores" finish \
  > "$dir/orfs.log" 2>&1 || status=$?
if [ $status -ne 0 ]; then
  tail -n 20 "$dir/orfs.log" >&2
  echo "flow: ORFS stopped with status $status; see $dir/orfs.log" >&2
  exit 1
fi

base=ihp-sg13g2/begzeta_search/base
python3 -m flow.flow_report --reports "$dir/orfs/reports/$base" --logs "$dir/orfs/logs/$base"

"${PYTHON_EXE:-python3}" "$root/flow/layout_png.py" "$dir/orfs/results/$base/6_final.gds" \
  "$flow_home/platforms/ihp-sg13g2/sg13g2.lyp" "$dir/search_layout.png"
