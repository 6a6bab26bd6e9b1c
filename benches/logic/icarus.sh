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

# Cycle counts of cf_seq as -P options of a testbench top
# The testbenches take the counts from the parameter defaults of the RTL, so
# that each count is set in one place. The netlists are synthesised from the
# same defaults, and a stale netlist shows as a count that is off.
cycle_options() {
  local top=$1 name values
  for name in ENABLE_CYCLE RELEASE_CYCLE READY_CYCLE READY_CYCLE_ORDER READY_CYCLE_BW \
      READY_CYCLE_BW_ORDER; do
    values=$(sed -nE "s/^[[:space:]]*parameter int $name[[:space:]]*=[[:space:]]*([0-9]+)[[:space:]]*[,)]?[[:space:]]*(\/\/.*)?$/\1/p" \
        "$root/rtl/cf_seq.sv")
    if [ "$(printf '%s' "$values" | grep -c .)" -ne 1 ]; then
      echo "rtl/cf_seq.sv does not set $name once" >&2
      return 1
    fi
    printf ' -P%s.%s=%s' "$top" "$name" "$values"
  done
}

# design file of a variant
design_of() {
  case $1 in
    rtl) echo "$root/rtl/cf_seq.sv" ;;
    netlist) echo "$root/build/syn/cf_seq.v" ;;
    routed) echo "$root/build/flow/cf_seq_routed.v" ;;
  esac
}

# Compile and run one variant with its testbench top, and print its summary line
# The summary must be the last line that the testbench prints before it
# finishes by itself. Anything else (a compile error, a fatal stop, a crash)
# returns non-zero.
simulate() {
  local variant=$1 out=$2 pattern=$3 top=$4
  shift 4
  local design status summary options
  design=$(design_of "$variant")
  options=$(cycle_options "$top") || return 1
  for file in "$design" "$@"; do
    if [ ! -s "$file" ]; then
      echo "missing $file" >&2
      return 1
    fi
  done

  # shellcheck disable=SC2086
  if ! iverilog -g2012 -I "$root/benches/logic" $options -o "$out/$variant.vvp" "$@" "$design" \
      "$out/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$out/$variant.compile.log" 2>&1; then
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
