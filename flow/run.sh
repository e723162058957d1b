#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}
kit_lib=${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
work=$root/build/flow
results=$work/results/ihp-sg13g2/band_search/base
logs=$work/logs/ihp-sg13g2/band_search/base
reports=$work/reports/ihp-sg13g2/band_search/base

fail() {
  tail -n 30 "$1" >&2
  echo "flow: $2, see $1" >&2
  exit 1
}

rm -rf "$work"
mkdir -p "$work"

# tracks on the cell grid, routing layers
cat > "$work/tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL
cat > "$work/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# place and route
cd "$work"
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" > "$work/flow.log" 2>&1 ||
  fail "$work/flow.log" "place and route failed"
cd "$root"
for file in 6_final.odb 6_final.gds 6_final.v 6_final.spef; do
  [ -s "$results/$file" ] || fail "$work/flow.log" "no $file"
done

# timing, one corner at a time
for corner in slow fast; do
  case $corner in
    slow) lib=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_LIB=$lib STA_RESULTS=$results STA_SDC=$root/flow/constraint.sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 ||
    fail "$work/sta_$corner.log" "timing at $corner failed"
  ! grep -q '^Warning' "$work/sta_$corner.log" ||
    fail "$work/sta_$corner.log" "OpenSTA warned at $corner"
done

PYTHONPATH=$root/python python3 -m susquad.flow_report \
  --slow "$work/sta_slow.log" --fast "$work/sta_fast.log" \
  --route-log "$logs/5_2_route.log" --drc "$reports/5_route_drc.rpt"
