#!/usr/bin/env bash
# Routed cf_seq: route violations, and the worst of setup and hold at the
# slow and fast Liberty corners with the SDC's derate
set -u

root=$(pwd)
results=$root/build/flow/results/ihp-sg13g2/cf_seq/base
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
work=${SIGNOFF_DIR:-$root/build/flow/bench}
mkdir -p "$work" || exit 1

# Routed design
# The flow is built by make flow. The bench never starts it, so a missing
# product is a failure here.
for product in 6_final.odb 6_final.spef; do
  if [ ! -s "$results/$product" ]; then
    echo "flow bench: $results/$product is missing (run make flow)" >&2
    exit 1
  fi
done
stale=$(find "$root/rtl/cf_seq.sv" "$root/flow" -newer "$results/6_final.odb" -print) || exit 1
if [ -n "$stale" ]; then
  echo "flow bench: the routed design is older than $stale (run make flow)" >&2
  exit 1
fi

# Static timing, one corner a session
reports=()
for corner in slow fast; do
  case $corner in
    slow) liberty=$cells/sg13g2_stdcell_slow_1p08V_125C.lib routing=1 ;;
    fast) liberty=$cells/sg13g2_stdcell_fast_1p32V_m40C.lib routing=0 ;;
  esac
  report=$work/sta_$corner.rpt
  rm -f "$report"
  if ! FLOW_RESULTS=$results FLOW_LIBERTY=$liberty FLOW_SDC=$root/flow/constraint.sdc \
      FLOW_CORNER=$corner FLOW_REPORT=$report FLOW_ROUTING=$routing TMPDIR=/tmp \
      openroad -no_init -threads 1 -exit "$root/scripts/flow_sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    echo "flow bench: openroad failed at $corner, see $work/sta_$corner.log" >&2
    tail -n 5 "$work/sta_$corner.log" >&2
    exit 1
  fi
  if grep -q '^\[ERROR' "$work/sta_$corner.log"; then
    echo "flow bench: openroad reported an error at $corner, see $work/sta_$corner.log" >&2
    exit 1
  fi
  reports+=("$report")
done

python3 "$root/scripts/flow_report.py" "${reports[@]}"
