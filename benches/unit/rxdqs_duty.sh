#!/bin/bash
# rxdqs duty through a DQS channel
# usage: benches/unit/rxdqs_duty.sh CORNER long|short RUNDIR [wires]
set -euo pipefail
corner=${1:?corner}; mode=${2:?long or short}; rundir=${3:?run folder}; wires=${4:-1}
root=$(cd "$(dirname "$0")/../.." && pwd)
meas=$root/build/bin/tisdq-meas
[ -x "$meas" ] || { echo "rxdqs_duty: $meas missing, run make -C src" >&2; exit 1; }

# pick the deck and the delays from the source edge
# The DRAM pads trail the source by the driver's 35 ps, the pins by the channel's 400 or 160 ps more
# and out by the receiver's 20 to 30 ps. Whole cycles are taken, so a few picoseconds off here move no
# figure.
case $mode in
  long) deck=$root/benches/unit/rxdqs_channel_tb.sp pin_delay=436e-12 ;;
  short) deck=$root/benches/unit/rxdqs_short_tb.sp pin_delay=195e-12 ;;
  *) echo "rxdqs_duty: mode must be long or short, not $mode" >&2; exit 2 ;;
esac
dram_delay=35e-12
out_delay=$(awk -v p="$pin_delay" 'BEGIN { print p + 22e-12 }')

# run the deck and check that it reached its end
mkdir -p "$rundir"
rm -f "$rundir/rxdqs_duty.txt"
"$root/tools/spice-run" "$corner" "$deck" "$rundir" "$wires"
awk '/^tran-end/ { done = ($2 >= 0.999 * $3) } END { exit !done }' "$rundir/run.log" \
  || { echo "rxdqs_duty: the run stopped before its end time (see $rundir/run.log)" >&2; exit 1; }
vdd=$(awk '/^\.param vdd=/ { sub(/.*=/, ""); print }' "$rundir/header.spice")
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# duty of one signal over 4 whole periods from a window start
duty_of() {
  local signal=$1 level=$2 from=$3 figures cycles
  figures=$("$meas" duty "$rundir/rxdqs_duty.txt" "$signal" --level "$level" --from "$from" \
    --to "$(awk -v f="$from" 'BEGIN { print f + 4.5 * 166.67e-12 }')")
  cycles=$(awk '$1 == "cycles" { print $3 }' <<< "$figures")
  [ "$cycles" = 4 ] || { echo "rxdqs_duty: $signal has $cycles whole cycles from $from s, not 4" >&2; exit 1; }
  awk '$1 == "duty_pct" { print $3 }' <<< "$figures"
}

# measure each input duty segment
# The stimulus holds each duty for 8 periods after 4 periods at 50 %. Each window opens a quarter
# period before the segment's fourth rise at that point of the path, so the channel has settled to
# the new duty, and holds 5 rises.
for k in 0 1 2 3 4; do
  duty=$((40 + 5 * k))
  start=$(awk -v k="$k" 'BEGIN { printf "%.6e", (4 + 8 * k + 2.75) * 166.67e-12 + 10e-12 }')
  echo "rxdqs_duty: $corner $mode, $duty % at the source" >&2
  dram=$(duty_of dram 0 "$(awk -v s="$start" -v d="$dram_delay" 'BEGIN { print s + d }')")
  pins=$(duty_of pins 0 "$(awk -v s="$start" -v d="$pin_delay" 'BEGIN { print s + d }')")
  out=$(duty_of "v(out)" "$half" "$(awk -v s="$start" -v d="$out_delay" 'BEGIN { print s + d }')")
  awk -v k="$duty" -v d="$dram" -v p="$pins" -v o="$out" 'BEGIN {
    printf "duty_dram_%d = %.2f\nduty_pins_%d = %.2f\nduty_out_%d = %.2f\n", k, d, k, p, k, o
    printf "channel_share_%d = %+.2f\nrxdqs_share_%d = %+.2f\n", k, p - d, k, o - p }'
done

# pin levels and supply current from the deck
# ngspice prints the .meas results once more at its exit, so only the first of each is taken.
awk '($1 == "ft_min" || $1 == "ft_max") && !seen[$1]++ { printf "%s_v = %.3f\n", $1, $3; ++found }
     $1 == "idd" && !seen[$1]++ { printf "idd_ua = %.0f\n", -$3 * 1e6; ++found }
     END { if (found != 3) { print "rxdqs_duty: pin levels or supply current missing from run.log" > "/dev/stderr"; exit 1 } }' \
  "$rundir/run.log"
