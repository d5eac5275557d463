#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp

fail() {
  echo "flow: FAIL: $*" >&2
  exit 1
}

# FLOW
# The run stops at the finish step, because the stock 'make lvs' fails on ihp-sg13g2 as installed.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 finish \
    >"$work/make.log" 2>&1; then
  tail -n 20 "$work/make.log" >&2
  fail "ORFS stopped, see build/flow/make.log"
fi

results=$work/results/ihp-sg13g2/stage_fsm/base
logs=$work/logs/ihp-sg13g2/stage_fsm/base
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [[ -s $file ]] || fail "missing ${file#$root/}"
done

# CORNER TIMING
# The routed block is timed once more with each corner as a scene of its own, because the
# finish report gives only the worst of both. The derates come in with 6_final.sdc.
platform=$FLOW_HOME/platforms/ihp-sg13g2
cat >"$work/figures.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
foreach corner {slow fast} {
  read_spef -corner \$corner $results/6_final.spef
}

foreach corner {slow fast} {
  foreach side {max min} {
    set path [lindex [find_timing_paths -scenes \$corner -path_delay \$side -sort_by_slack] 0]
    puts "figure slack_\${side}_\$corner [get_property \$path slack]"
  }
  set report $work/electrical_\$corner.rpt
  report_check_types -scenes \$corner -max_slew -max_capacitance -max_fanout -violators > \$report
  set file [open \$report]
  puts "figure electrical_\$corner [regexp -all {VIOLATED} [read \$file]]"
  close \$file
}

puts "figure antenna_nets [check_antennas]"
TCL
openroad -no_init -exit -threads 2 "$work/figures.tcl" >"$work/figures.log" 2>&1 \
  || fail "openroad could not time the routed block, see build/flow/figures.log"

figure() {
  local value
  value=$(awk -v name="$1" '$1 == "figure" && $2 == name { print $3 }' "$work/figures.log")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no figure $1 in build/flow/figures.log"
  printf -v "$2" %s "$value"
}

figure slack_max_slow setup_slow
figure slack_max_fast setup_fast
figure slack_min_slow hold_slow
figure slack_min_fast hold_fast
figure electrical_slow electrical_slow
figure electrical_fast electrical_fast
figure antenna_nets antenna
for count in "$electrical_slow" "$electrical_fast" "$antenna"; do
  [[ $count =~ ^[0-9]+$ ]] || fail "violation count '$count' is not a whole number"
done

# VIOLATIONS
# The detailed router's DRC count after its last pass, the antenna check on the final block and
# the max slew, capacitance and fanout violators at each corner.
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || fail "no DRC count in 5_2_route.json"
[[ $drc =~ ^[0-9]+$ ]] || fail "DRC count '$drc' is not a number"
echo "# route DRC $drc, antenna nets $antenna, electrical $electrical_slow slow and $electrical_fast fast"
echo "# setup $setup_slow slow and $setup_fast fast, hold $hold_slow slow and $hold_fast fast"

lesser() {
  awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

echo "violations = $(( drc + antenna + electrical_slow + electrical_fast ))"
echo "setup_slack_ns = $(lesser "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(lesser "$hold_slow" "$hold_fast")"
