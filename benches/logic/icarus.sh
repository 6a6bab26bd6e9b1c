# Icarus runs of cf_seq testbenches, sourced by benches/logic.sh and benches/reset.sh

cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# Kit cell models without their specify blocks
# Icarus stops at the kit's specify blocks (ifnone on edge paths). They hold
# only zero delays and zero-limit checks, so we drop them and tie each check's
# delayed signal to its pin.
prepare_cells() {
  local out=$1
  for file in "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
    if [ ! -s "$file" ]; then
      echo "missing $file" >&2
      return 1
    fi
  done
  sed -e '/^[[:space:]]*specify/,/^[[:space:]]*endspecify/d' -e 's/delayed_//g' \
      "$cells/sg13g2_stdcell.v" > "$out/sg13g2_stdcell.v"
}

# design file of a variant
design_of() {
  case $1 in
    rtl) echo "$root/rtl/cf_seq.sv" ;;
    netlist) echo "$root/build/syn/cf_seq.v" ;;
    routed) echo "$root/build/flow/cf_seq_routed.v" ;;
  esac
}

# Compile and run one variant, and print its summary line
# The summary must be the last line that the testbench prints before it
# finishes by itself. Anything else (a compile error, a fatal stop, a crash)
# returns non-zero.
simulate() {
  local variant=$1 out=$2 pattern=$3
  shift 3
  local design status summary
  design=$(design_of "$variant")
  for file in "$design" "$@"; do
    if [ ! -s "$file" ]; then
      echo "missing $file" >&2
      return 1
    fi
  done

  if ! iverilog -g2012 -I "$root/benches/logic" -o "$out/$variant.vvp" "$@" "$design" "$out/sg13g2_stdcell.v" \
      "$cells/sg13g2_udp.v" > "$out/$variant.compile.log" 2>&1; then
    cat "$out/$variant.compile.log" >&2
    echo "$variant: compile failed" >&2
    return 1
  fi

  vvp -n "$out/$variant.vvp" > "$out/$variant.log" 2>&1
  status=$?
  grep -E '^FAIL' "$out/$variant.log" >&2
  summary=$(tail -n 2 "$out/$variant.log" | head -n 1 | grep -E "$pattern")
  if [ "$status" -ne 0 ] || [ -z "$summary" ] \
      || ! tail -n 1 "$out/$variant.log" | grep -q '\$finish called'; then
    tail -n 5 "$out/$variant.log" >&2
    echo "$variant: the run did not reach its summary (exit $status)" >&2
    return 1
  fi
  echo "$summary"
}
