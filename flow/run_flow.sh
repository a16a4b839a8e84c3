#!/usr/bin/env bash
# Controller flow bench

set -euo pipefail

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/orfs
rm -rf "$work"
mkdir -p "$work"

# Put the tracks on the cell grid
# Rows are 3.78 um (nine 0.42 um tracks) and sites 0.48 um wide.
for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
  echo "make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42"
done > "$work/make_tracks.tcl"
cat >> "$work/make_tracks.tcl" <<'EOF'
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

# Run the stock flow and its DRC on one thread
flow=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk"
  WORK_HOME="$work" NUM_CORES=1)
echo "flow: ORFS into $work"
"${flow[@]}" finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
}
echo "flow: KLayout DRC"
"${flow[@]}" drc > "$work/drc.log" 2>&1 || {
  tail -n 40 "$work/drc.log" >&2
  echo "flow: DRC failed, see $work/drc.log" >&2
  exit 1
}

# Time the routed design one corner at a time
results=$work/results/ihp-sg13g2/sar_ctrl/base
for corner in slow fast; do
  echo "flow: timing at the $corner corner"
  name=${corner^^}_LIB_FILES
  liberty=$("${flow[@]}" -s "print-$name" | sed -n "s/^$name: *\(.*[^ ]\) *$/\1/p")
  if [[ -z $liberty || ! -f $liberty ]]; then
    echo "flow: no single Liberty file in $name ($liberty)" >&2
    exit 1
  fi
  LIBERTY=$liberty ODB=$results/6_final.odb SPEF=$results/6_final.spef \
    SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" \
    > "$work/sta_$corner.log" 2>&1 || {
    tail -n 20 "$work/sta_$corner.log" >&2
    echo "flow: timing failed at the $corner corner" >&2
    exit 1
  }
done

# Print the figures
python3 "$root/flow/flow_report.py" "$work"
