#!/usr/bin/env bash
# cf_seq around the filter model in Icarus, on the RTL, the synthesised and the routed netlist
set -u

root=$(pwd)
out=${SIGNOFF_DIR:-$root/build/logic/bench}
mkdir -p "$out" || exit 1
. "$root/benches/logic/icarus.sh" || exit 1
prepare_cells "$out" || exit 1

failures=0
for variant in rtl netlist routed; do
  summary=$(simulate $variant "$out" '^[0-9]+ checks, [0-9]+ failed$' cf_seq_model_tb \
      "$root/benches/logic/cf_seq_model_tb.sv" "$root/model/cf_filter_rnm.sv") || exit 1
  echo "$variant: $summary"
  set -- $summary
  failures=$((failures + $3))
done

echo "failures = $failures"
