#!/usr/bin/env bash
# Macro benches at tt side by side: sim.sh [RUN ...], a RUN being "BENCH [more signoff sim arguments]"
set -uo pipefail
cd "$(dirname "$0")/.."

config=${CONFIG:-signoff/cruisefilter.toml}
jobs=${JOBS:-$(nproc)}
out=build/sim

# default runs, one a line
# Each macro bench here co-simulates cf_seq's RTL, so a run takes a minute or
# two. The wake benches have rows in more than one response, which --corner tt
# would all run, so each wake run names its response.
runs=(
  "wake --at bw=0 --at order=0"
  "wake --at bw=0 --at order=1"
  "wake_bw --at bw=1 --at order=0"
  "wake_bw --at bw=1 --at order=1"
  "function --at bw=0 --at order=0"
  "function --at bw=0 --at order=1"
  "function --at bw=1 --at order=0"
  "function --at bw=1 --at order=1"
)
[ $# -gt 0 ] && runs=("$@")

# Each run has its own --out folder, named from its words (wake --at bw=1
# runs in build/sim/wake_at_bw_1), so two runs of one bench do not empty each
# other's folder.
labels=()
for run in "${runs[@]}"; do
  label=$(sed -E 's/ +-+/_/g; s/[^A-Za-z0-9.-]+/_/g' <<< "$run")
  for other in "${labels[@]}"; do
    [ "$other" != "$label" ] || { echo "sim: two runs named $label" >&2; exit 2; }
  done
  labels+=("$label")
done

mkdir -p "$out"
echo "build: make all, log in $out/build.log"
if ! make all > "$out/build.log" 2>&1; then
  tail -n 20 "$out/build.log" >&2
  echo "build: failed, see $out/build.log" >&2
  exit 1
fi

[ $# -gt 0 ] || echo "sim: the macro at tt with cf_seq's RTL co-simulated (Verilator through d_cosim), not its transistor cells"

run_one() {
  local label=$1 bench=$2 start=$SECONDS status verdict figures
  shift 2
  signoff sim "$config" "$bench" --corner tt -j 1 --out "$out/$label" "$@" > "$out/$label.log" 2>&1
  status=$?
  verdict=passed
  [ $status -eq 0 ] || verdict="FAILED (exit $status)"
  figures=$(grep -E "^($bench |row )" "$out/$label.log" || tail -n 5 "$out/$label.log")
  printf '%s: %s after %d s, log in %s\n%s\n' "$label" "$verdict" $((SECONDS - start)) \
    "$out/$label.log" "$(sed 's/^/  /' <<< "$figures")"
  return $status
}

# at most $jobs runs at once, each on one core
failed=0
running=0
for index in "${!runs[@]}"; do
  if [ $running -ge "$jobs" ]; then
    wait -n || failed=1
    running=$((running - 1))
  fi
  read -ra words <<< "${runs[index]}"
  more=${words[*]:1}
  echo "${labels[index]}: started, signoff sim $config ${words[0]} --corner tt -j 1${more:+ $more}"
  run_one "${labels[index]}" "${words[@]}" &
  running=$((running + 1))
done
for _ in $(seq "$running"); do
  wait -n || failed=1
done

[ $failed -eq 0 ] || { echo "sim: a run failed" >&2; exit 1; }
echo "sim: every run passed, cf_seq co-simulated as RTL"
