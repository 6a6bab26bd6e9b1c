#!/usr/bin/env bash
# cf_seq state test on the RTL
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/seq
mkdir -p "$out"
. "$root/benches/logic/icarus.sh" || exit 1
prepare_cells "$out" || exit 1

options=$(cycle_options cf_seq_tb) || { echo "0 passed, 1 failed"; exit 1; }
# shellcheck disable=SC2086
if ! iverilog -g2012 -I "$root/benches/logic" $options -o "$out/rtl.vvp" "$root/tests/seq/cf_seq_tb.sv" \
    "$root/rtl/cf_seq.sv" "$out/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$out/rtl.compile.log" 2>&1; then
  cat "$out/rtl.compile.log"
  echo "0 passed, 1 failed"
  exit 1
fi
vvp -n "$out/rtl.vvp" > "$out/rtl.log" 2>&1
grep '^FAIL' "$out/rtl.log"

# A run that printed no summary counts as one failure
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/rtl.log" | tail -n 1)
if [ -z "$summary" ]; then
  echo "rtl: no result"
  echo "0 passed, 1 failed"
  exit 1
fi
echo "$summary"
set -- $summary
[ "$3" -eq 0 ]
