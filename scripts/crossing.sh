#!/usr/bin/env bash
# A bench or a deck at crossings of the corners: crossing.sh BENCH|DECK.sp MOS:PASSIVES:VDD:TEMP ...
# RUN names the bench's run at tt to start from (tt_bw_1_order_0 for the 1 MHz
# second-order response), tt by default.
set -euo pipefail
bench=$1
shift
config=${CONFIG:-signoff/cruisefilter.toml}
name=$(basename "$config" .toml)
jobs=${JOBS:-3}
run=${RUN:-tt}
suffix=${run#tt}

# A deck outside the configuration borrows the header and cells of the idle
# bench, which holds the whole macro, and is appended to them.
deck=""
if [[ $bench == *.sp ]]; then
  deck=$bench
  [ -f "$deck" ] || { echo "crossing: no deck $deck" >&2; exit 1; }
  bench=$(basename "$deck" .sp)
  template=idle
else
  template=$bench
fi
source=build/signoff/$name.sim.$template/spec/$template/$run

# the tt deck and cells, as signoff writes them
signoff sim "$config" "$template" --corner tt > /dev/null
[ -f "$source/run.sp" ] || { echo "crossing: no deck in $source" >&2; exit 1; }
if [ -n "$deck" ]; then
  mkdir -p build/crossings/$bench
  { sed -n '1,/^\.include cells\.spice$/p' "$source/run.sp"; tail -n +2 "$deck"; } > build/crossings/$bench/tt.sp
  source_deck=build/crossings/$bench/tt.sp
else
  source_deck=$source/run.sp
fi

run_one() {
  local mos passives vdd temp out
  IFS=: read -r mos passives vdd temp <<< "$1"
  out=build/crossings/$bench/${mos}_${passives}_${vdd}V_${temp}C$suffix
  rm -rf "$out"
  mkdir -p "$out"
  cp "$source"/cells.spice "$out"/
  cp "$source"/../../../spice/.spiceinit "$out"/

  # corner libraries, temperature and both vdd lines
  sed -e "s/ mos_tt$/ mos_$mos/" -e "s/ dio_tt$/ dio_$mos/" \
      -e "s/ res_typ$/ res_$passives/" -e "s/ cap_typ$/ cap_$passives/" -e "s/ hbt_typ$/ hbt_$passives/" \
      -e "s/^\.temp 27$/.temp $temp/" -e "s/^\.param vdd=1\.2$/.param vdd=$vdd/" \
      -e "s/^\* run at tt.*/* run at $mos, $passives passives, $vdd V, $temp C/" \
      "$source_deck" > "$out/run.sp"
  if ! (cd "$out" && ngspice -b run.sp > run.log 2>&1); then
    echo "$bench $1: ngspice failed, see $out/run.log" >&2
    return 1
  fi
  if grep -qE "^Error|failed!" "$out/run.log"; then
    echo "$bench $1: run.log reports an error or a failed measure" >&2
    return 1
  fi
  echo "$bench$suffix $1: $(grep -E '^[a-z0-9_]+ = ' "$out/run.log" | grep -Ev '^(in|on)oise_total' | tr '\n' ' ')"
}

status=0
pids=()
for crossing in "$@"; do
  run_one "$crossing" &
  pids+=($!)
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do sleep 2; done
done
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
exit $status
