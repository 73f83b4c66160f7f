#!/usr/bin/env bash
# Runs the datasheet's sweeps two at a time and records each run's command, corner, wall time and exit status.
set -u
cd "$(dirname "$0")/.."

out=build/datasheet
mkdir -p "$out"
record=$out/runs.csv

# SCRATCH CONFIGURATION
# The load step is not a sign-off bench, so it runs from a copy of the configuration with that bench added.
config=signoff/wip_sheet.toml
cp signoff/gibcts.toml "$config"
cat >> "$config" <<'TOML'

# DATASHEET ONLY
[[bench]]
name = "load_step"
deck = "benches/load_step.sp"
minutes = 75
TOML

# RUN LIST
# The longest runs go first so that the pair of slots stays busy to the end.
runs=(
  "regulate_typ_0 signoff/gibcts.toml regulate typ iload=0"
  "regulate_slow_cold_0 signoff/gibcts.toml regulate slow_cold iload=0"
  "regulate_fast_hot_0 signoff/gibcts.toml regulate fast_hot iload=0"
  "startup_typ signoff/gibcts.toml startup typ -"
  "regulate_typ_40u signoff/gibcts.toml regulate typ iload=40u"
  "regulate_slow_cold_40u signoff/gibcts.toml regulate slow_cold iload=40u"
  "load_step_typ $config load_step typ -"
  "regulate_fast_hot_40u signoff/gibcts.toml regulate fast_hot iload=40u"
  "regulate_typ_20u signoff/gibcts.toml regulate typ iload=20u"
  "regulate_slow_cold_20u signoff/gibcts.toml regulate slow_cold iload=20u"
  "regulate_fast_hot_20u signoff/gibcts.toml regulate fast_hot iload=20u"
  "regulate_typ_10u signoff/gibcts.toml regulate typ iload=10u"
  "regulate_slow_cold_10u signoff/gibcts.toml regulate slow_cold iload=10u"
  "regulate_fast_hot_10u signoff/gibcts.toml regulate fast_hot iload=10u"
)

# A list of run names on the command line picks some of the runs.
if [ $# -gt 0 ]; then
  picked=()
  for entry in "${runs[@]}"; do
    for name in "$@"; do
      [ "${entry%% *}" = "$name" ] && picked+=("$entry")
    done
  done
  runs=("${picked[@]}")
fi

one_run() {
  local name=$1 config=$2 bench=$3 corner=$4 at=$5
  local command=(signoff sim "$config" "$bench" --corner "$corner" -j 1 --out "$out/$name")
  [ "$at" != "-" ] && command+=(--at "$at")
  local start end status
  start=$(date +%s)
  "${command[@]}" > "$out/$name.log" 2>&1
  status=$?
  end=$(date +%s)
  echo "$name,$corner,$((end - start)),$status,${command[*]}" >> "$record"
  return $status
}
export -f one_run
export out record

[ -s "$record" ] || echo "run,corner,wall_s,exit,command" > "$record"

# TWO SLOTS
# signoff sim also exits 1 when a row is out of its limit at a load other than its own, so a run's own exit
# status is only recorded. The plot script fails the target when a run printed no figures.
printf '%s\n' "${runs[@]}" | xargs -P 2 -L 1 bash -c 'one_run "$@"' _

python3 scripts/datasheet_plots.py "$out" doc/datasheet
