#!/usr/bin/env bash
# run from the project's root: the build folder follows it
set -euo pipefail

root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/osc_track/base
logs=$work/logs/sky130hd/osc_track/base
reports=$work/reports/sky130hd/osc_track/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# signoff hands its command benches NUM_CORES=1 and OMP_NUM_THREADS=1, which would leave the
# router on one thread: the flow takes FLOW_THREADS, by default half the machine's cores
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
threads=${FLOW_THREADS:-$(( (cores + 1) / 2 ))}
# and it runs without the make flags of whatever make called it (make test's -j and -k
# would run the flow's own stages out of order)
flow=(env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL OMP_NUM_THREADS="$threads" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="$threads")

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# synthesis to gds, then klayout's deck on the gds
if ! "${flow[@]}" finish drc > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "the flow stopped: $work/flow.log" >&2
  exit 1
fi

# timing, one corner loaded at a time
figures=$work/figures.txt
: > "$figures"
for corner in slow fast; do
  case $corner in
    slow) libs=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) libs=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  CORNER=$corner LIBS=$libs SDC=$root/flow/constraint.sdc RESULTS=$results \
    openroad -no_init -threads 1 -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
      tail -n 20 "$work/sta_$corner.log"
      exit 1
    }
  grep -E '^[a-z_0-9]+ = -?[0-9.]+$' "$work/sta_$corner.log" >> "$figures" || true
done

# drc counts: the router's own, and klayout's deck on the final gds
python3 - "$logs/5_2_route.json" >> "$figures" <<'PY'
import json, sys
print("route_drc_violations =", json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
PY
echo "gds_drc_violations = $(cat "$reports/6_drc_count.rpt")" >> "$figures"
echo "flow_minutes = $(awk -v s=$(( $(date +%s) - start )) 'BEGIN { printf "%.1f", s / 60 }')" >> "$figures"

awk '!seen[$1]++' "$figures" | tee "$work/figures.out"

for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns \
            cells cell_area_um2 core_area_um2 route_drc_violations gds_drc_violations; do
  grep -Eq "^$name = -?[0-9.]+$" "$work/figures.out" || { echo "$name: not found" >&2; exit 1; }
done
