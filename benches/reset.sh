#!/usr/bin/env bash
# cf_seq power-up from unknown flops in Icarus, on the RTL, the synthesised and the routed netlist
set -u

root=$(pwd)
out=${SIGNOFF_DIR:-$root/build/logic/reset}
mkdir -p "$out" || exit 1
. "$root/benches/logic/icarus.sh" || exit 1
prepare_cells "$out" || exit 1

unknown=0
for variant in rtl netlist routed; do
  summary=$(simulate $variant "$out" '^unknown outputs: [0-9]+ of 8$' cf_seq_reset_tb \
      "$root/benches/logic/cf_seq_reset_tb.sv") || exit 1
  echo "$variant: $summary"
  set -- $summary
  unknown=$((unknown + $3))
done

echo "unknown_outputs = $unknown"
