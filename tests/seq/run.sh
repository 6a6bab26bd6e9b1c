#!/usr/bin/env bash
# cf_seq testbench on the RTL and on the synthesised netlist
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/seq
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"

# Cell models
# Icarus stops at the kit's specify blocks (ifnone on edge paths). They hold
# only zero delays and zero-limit checks, so we drop them and tie each check's
# delayed signal to its pin.
sed -e '/^[[:space:]]*specify/,/^[[:space:]]*endspecify/d' -e 's/delayed_//g' \
    "$cells/sg13g2_stdcell.v" > "$out/sg13g2_stdcell.v" || exit 1

passed=0
failed=0
for variant in rtl netlist; do
  if [ "$variant" = rtl ]; then
    design=$root/rtl/cf_seq.sv
    defines=()
  else
    design=$root/build/syn/cf_seq.v
    defines=(-DGATE_LEVEL)
  fi

  summary=""
  if iverilog -g2012 "${defines[@]}" -o "$out/$variant.vvp" "$root/tests/seq/cf_seq_tb.sv" \
      "$design" "$out/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" 2> "$out/$variant.compile.log"; then
    vvp -n "$out/$variant.vvp" > "$out/$variant.log" 2>&1
    grep '^FAIL' "$out/$variant.log"
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/$variant.log" | tail -n 1)
  else
    cat "$out/$variant.compile.log"
  fi

  # A run that printed no summary counts as one failure
  if [ -z "$summary" ]; then
    echo "$variant: no result"
    failed=$((failed + 1))
    continue
  fi
  echo "$variant: $summary"
  set -- $summary
  passed=$((passed + $1))
  failed=$((failed + $3))
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
