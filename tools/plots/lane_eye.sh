#!/bin/bash
# Folded eye of a lane run's first read, for tools/plots/eye.gp
# usage: tools/plots/lane_eye.sh LANE_RUN FIGURES OUT
# FIGURES is the run's lane.fig, whose ck_delay_ps places the eye grid.
set -euo pipefail
run=${1:?lane run folder}; figures=${2:?figure file}; out=${3:?output file}
root=$(cd "$(dirname "$0")/../.." && pwd)
period=166.667e-12

# the first read's data: 16 periods after its start, 64 periods long, on the framed eye grid
delay_ps=$(awk '$1 == "ck_delay_ps" { print $3 }' "$figures")
[ -n "$delay_ps" ] || { echo "lane_eye.sh: no ck_delay_ps in $figures" >&2; exit 1; }
from=$(awk -v p="$period" -v d="$delay_ps" 'BEGIN { printf "%.6e", 16 * p + d * 1e-12 }')
to=$(awk -v p="$period" -v d="$delay_ps" 'BEGIN { printf "%.6e", 80 * p + d * 1e-12 }')
"$root/build/bin/tisdq-meas" eye "$run/lane.txt" "v(xs.outp)" "v(xs.outn)" --ui "$(awk -v p="$period" 'BEGIN { print p / 2 }')" \
  --from "$from" --to "$to" --out "$out"
