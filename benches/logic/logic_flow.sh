#!/usr/bin/env bash
# Test sequencer through the stock ORFS flow, then its routing and slack
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
design=$root/flow/test_sequencer
flow_home=${FLOW_HOME:-/opt/orfs/flow}
lib_dir=$flow_home/platforms/ihp-sg13g2/lib
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs

# Fresh run
rm -rf "$orfs"
mkdir -p "$orfs"
start=$SECONDS
if ! (cd "$orfs" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$design/config.mk" \
    WORK_HOME="$orfs" NUM_CORES=2 finish) > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "logic_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: $((SECONDS - start)) s" >&2

results=$orfs/results/ihp-sg13g2/test_sequencer/base
logs=$orfs/logs/ihp-sg13g2/test_sequencer/base

figure() {
  local value
  value=$(sed -n "s/^$1 = \(-\?[0-9.][0-9.e+-]*\)$/\1/p" "$2" | tail -n 1)
  if [[ -z $value ]]; then
    echo "logic_flow: no $1 in $2" >&2
    exit 1
  fi
  echo "$value"
}

# Routing violations after the last detailed-route iteration
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json")
[[ $violations =~ ^[0-9]+$ ]] || { echo "logic_flow: no violation count" >&2; exit 1; }

# Slack at each corner, with only its own Liberty loaded
corner_slack() {
  SLACK_LIB=$2 SLACK_ODB=$results/6_final.odb SLACK_SPEF=$results/6_final.spef \
    SLACK_SDC=$design/constraint.sdc \
    openroad -exit -no_init -threads 1 "$design/slack.tcl" > "$work/slack_$1.log" 2>&1 || {
      echo "logic_flow: timing at $1 failed, see $work/slack_$1.log" >&2
      return 1
    }
  figure slack_ns "$work/slack_$1.log"
}

slack_slow=$(corner_slack slow "$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib")
slack_fast=$(corner_slack fast "$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib")

# Leakage at each corner, with only its own Liberty loaded. The sequencer sits on
# the chip's digital supply, so its current is given apart from the macro's and
# at the Liberty's own supply.
corner_leakage() {
  local lib=$2 log=$work/power_$1.log watts volts
  local number='^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$'
  POWER_LIB=$lib POWER_ODB=$results/6_final.odb POWER_SPEF=$results/6_final.spef \
    POWER_SDC=$design/constraint.sdc \
    openroad -exit -no_init -threads 1 "$design/power.tcl" > "$log" 2>&1 || {
      echo "logic_flow: power at $1 failed, see $log" >&2
      return 1
    }

  # Leakage column of the Total row, found by its header
  watts=$(awk '
    $1 == "Group" { for (i = 2; i <= NF; i++) if ($i == "Leakage") column = i }
    $1 == "Total" && column { rows++; value = $column }
    END { if (rows == 1) print value }' "$log")
  volts=$(sed -n 's/^ *nom_voltage *: *\([0-9.]*\) *;.*/\1/p' "$lib" | head -n 1)
  if [[ ! $watts =~ $number || ! $volts =~ $number ]]; then
    echo "logic_flow: no leakage at $1 in $log or no supply in $lib" >&2
    return 1
  fi

  awk -v corner="$1" -v watts="$watts" -v volts="$volts" 'BEGIN {
    printf "leakage_%s_nw = %.4f\n", corner, watts * 1e9
    printf "leakage_%s_na = %.4f\n", corner, watts * 1e9 / volts
    printf "supply_%s_v = %.2f\n", corner, volts
  }'
}

leakage_slow=$(corner_leakage slow "$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib")
leakage_fast=$(corner_leakage fast "$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib")
leakage_typ=$(corner_leakage typ "$lib_dir/sg13g2_stdcell_typ_1p20V_25C.lib")

cells=$(figure cells "$work/slack_slow.log")
area=$(figure area_um2 "$work/slack_slow.log")
gds=$results/6_final.gds
[[ -s $gds ]] || { echo "logic_flow: no $gds" >&2; exit 1; }

echo "route_violations = $violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
echo "cells = $cells"
echo "area_um2 = $area"
echo "$leakage_slow"
echo "$leakage_fast"
echo "$leakage_typ"
echo "final GDS: $gds"
