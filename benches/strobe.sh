#!/bin/bash
# Strobe bench: duty loop closed on the transistor strobe path
set -euo pipefail
source benches/lib/common.sh
source benches/lib/slice.sh
source benches/lib/strobe_path.sh
source benches/lib/detector.sh

wires=1
duties=(40 45 50 55 60)
while [ $# -gt 0 ]; do
  case $1 in
    --wires) wires=$2; shift 2 ;;
    --duties) read -r -a duties <<< "$2"; shift 2 ;;
    *) fail "unknown option $1" ;;
  esac
done

table_codes=(0 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 127)
cases=(nom pos neg)

# comparator offset: delvtrand on N1 (an input device of 8 fins), sigma 15 mV / sqrt(8) = 5.30 mV
sigma=$(calc "0.015 / sqrt(8)")
declare -A delvt=([nom]=0 [pos]=$(calc "3 * $sigma") [neg]=$(calc "-3 * $sigma"))

# code windows: a code is held for 4 strobe periods in the table run and 6 in the check run
table_window=$(calc "4 * $T")
check_window=$(calc "6 * $T")
start=$(calc "2 * $T")

# first code window
# The dcc rails carry 50 fF fed by microamps and need about 12 ns from the initial conditions.
first_window=12e-9

deck_head() {
  cat <<EOF
* tisdq strobe, $1, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param wires=$wires
EOF
}

# transient from the initial conditions, writing the named vectors
# The full path has no operating point that ngspice finds reliably, so it starts from uic.
transient() {
  local stop=$1 file=$2
  shift 2
  cat <<EOF
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 2p $stop 0 2p uic
let last = time[length(time)-1]
echo tran-end \$&last $stop
wrdata $file $*
.endc
.end
EOF
}

# detector thresholds, three comparators side by side on the same ramp
say "detector thresholds, sigma $sigma V"
detector_thresholds "$wires" "nom:${delvt[nom]}" "pos:${delvt[pos]}" "neg:${delvt[neg]}"
declare -A threshold0 threshold1
for name in "${cases[@]}"; do
  threshold0[$name]=$(figure duty_chop0_pct "$run/detector_$name.fig")
  threshold1[$name]=$(figure duty_chop1_pct "$run/detector_$name.fig")
  say "comparator $name: thresholds ${threshold0[$name]} % and ${threshold1[$name]} % CK duty"
done

# bias rails, set as initial conditions of the path decks
# The bias filters take several nanoseconds to charge from zero, longer than the decks wait.
# pbias still starts a vdd too high, because its filter capacitor ties it to vdd, and it settles
# within the wait for the dcc rails.
say "bias rails"
{
  deck_head "bias rails"
  cat <<EOF
vsup vdd 0 {vdd}
iref vdd iref 20u
xbias iref nbias pbias vdd 0 bias
.control
op
print v(iref) v(nbias) v(xbias.pd) v(pbias)
.endc
.end
EOF
} > "$run/bias.sp"
spice bias.sp
bias_ic=$(awk '/^v\(/ { printf " %s=%s", $1, $3 }' "$run/bias.log")
[ "$(echo "$bias_ic" | wc -w)" = 4 ] || fail "no bias levels in bias.log"
say "bias levels$bias_ic"

# DQS source for a continuous read at one input duty
dqs_source() {
  local duty=$1 stop=$2 periods
  periods=$(awk -v s="$stop" -v t="$T" -v d="$start" 'BEGIN { printf "%d", (s - d) / t }')
  "$bin/tisdq-stim" dqs --period "$T" --rise 20p --delay "$start" --duty "$duty" --static 4 --toggle 4 \
    --data "$periods" --post 4 --tail 2 --bursts 1 \
    --true-name vst --true-plus st0 --true-minus 0 --complement-name vsc --complement-plus sc0 --complement-minus 0 \
    --enable-name voes --enable-plus oedqs --enable-minus 0
}

# strobe path deck with the dcc code stepped through a list of codes
path_deck() {
  local name=$1 duty=$2 window=$3
  shift 3
  local codes=("$@") stop k
  stop=$(calc "$first_window + (${#codes[@]} - 1) * $window + 3 * $T")
  {
    deck_head "$name, input duty $duty %"
    dqs_source "$duty" "$stop"
    slice_supplies
    strobe_dqs_channel
    strobe_chain "$(calc "$start + $T")" 256 32
    for ((k = 0; k < ${#codes[@]}; k++)); do
      echo "$(calc "$first_window + ($k - 1) * $window") ${codes[k]}"
    done | sed '1s/^[^ ]*/0/' | dcc_code_sources
    strobe_loads
    echo ".ic$bias_ic"
    transient "$stop" "$name.txt" "v(dout)" "v(ck)" "v(ckb)"
  } > "$run/$name.sp"
  spice "$name.sp"
}

# delay from the dcc output to CK, taken in the code window nearest mid-code that passes the strobe
# A code that swallows the pulse leaves the next CK rise windows later, so a delay longer than the
# window rejects that window.
path_delay() {
  local name=$1 window=$2 k
  shift 2
  local codes=("$@")
  for k in $(for ((k = 0; k < ${#codes[@]}; k++)); do echo "$(( codes[k] > 64 ? codes[k] - 64 : 64 - codes[k] )) $k"; done | sort -n | cut -d' ' -f2); do
    if "$bin/tisdq-meas" delay "$run/$name.txt" "v(dout)" "v(ck)" --level "$half" --edge rise \
      --from "$(calc "$first_window + ($k - 1) * $window")" --to "$(calc "$first_window + $k * $window - $T")" \
      --prefix path_ > "$run/$name.delay" 2> /dev/null &&
      awk -v d="$(figure path_delay_max_ps "$run/$name.delay")" -v w="$window" 'BEGIN { exit !(d * 1e-12 < w) }'; then
      figure path_delay_ps "$run/$name.delay"
      return 0
    fi
  done
  return 1
}

# CK duty and sampling split over the last cycles of one code window
# The dcc code takes several periods to settle, so the first periods of each window are skipped.
window_figures() {
  local name=$1 window=$2 delay_ps=$3 k=$4 cycles=$5 from to
  to=$(calc "$first_window + $k * $window + $delay_ps * 1e-12 - $T / 8")
  from=$(calc "$to - ($cycles + 1) * $T + $T / 4")
  "$bin/tisdq-meas" duty2 "$run/$name.txt" "v(ck)" "v(ckb)" --level "$half" --from "$from" --to "$to" 2> /dev/null
}

# dcc table through the whole strobe path at each input duty
# A duty whose strobe never reaches CK, or a code that swallows the strobe, is left out and reported.
live=()
for duty in "${duties[@]}"; do
  say "dcc table at input duty $duty %"
  path_deck "table$duty" "$duty" "$table_window" "${table_codes[@]}"
  if ! delay_ps=$(path_delay "table$duty" "$table_window" "${table_codes[@]}"); then
    say "no strobe at CK at input duty $duty % at any code"
    continue
  fi
  : > "$run/table$duty.table"
  for ((k = 0; k < ${#table_codes[@]}; k++)); do
    if window_figures "table$duty" "$table_window" "$delay_ps" "$k" 2 > "$run/table$duty.w$k"; then
      ck_duty=$(figure ck_duty_pct "$run/table$duty.w$k")
      table_split=$(figure duty_pct "$run/table$duty.w$k")
      echo "${table_codes[k]} $ck_duty $table_split" >> "$run/table$duty.table"
    else
      say "no strobe at CK at input duty $duty %, code ${table_codes[k]}"
    fi
  done
  if [ "$(wc -l < "$run/table$duty.table")" -lt 2 ]; then
    say "fewer than two codes pass the strobe at input duty $duty %"
    continue
  fi
  say "path delay dcc to CK $delay_ps ps, modulo one period; code, CK duty and split at input duty $duty %:"
  sed 's/^/  /' "$run/table$duty.table" >&2
  live+=("$duty")
done

# loop on each table with each comparator
declare -A code margin
failed_loops=0
for duty in "${live[@]}"; do
  for name in "${cases[@]}"; do
    if ! "$bin/tisdq-dutyloop" loop --table "$run/table$duty.table" --threshold0 "${threshold0[$name]}" \
      --threshold1 "${threshold1[$name]}" --trace "$run/loop_in${duty}_$name.trace" > "$run/loop_in${duty}_$name.fig"; then
      failed_loops=$((failed_loops + 1))
      say "loop at input duty $duty %, comparator $name ended at a code limit"
    fi
    code[$duty,$name]=$(figure code "$run/loop_in${duty}_$name.fig")
    margin[$duty,$name]=$(figure margin "$run/loop_in${duty}_$name.fig")
    say "input duty $duty %, comparator $name: code ${code[$duty,$name]}, margin ${margin[$duty,$name]}"
  done
done

# strobe path at the codes found, each distinct code once
declare -A split
for duty in "${live[@]}"; do
  read -r -a found <<< "$(for name in "${cases[@]}"; do echo "${code[$duty,$name]}"; done | sort -n -u | tr '\n' ' ')"
  say "check run at input duty $duty %, codes ${found[*]}"
  path_deck "check$duty" "$duty" "$check_window" "${found[@]}"
  if ! delay_ps=$(path_delay "check$duty" "$check_window" "${found[@]}"); then
    say "no strobe at CK in the check run at input duty $duty %"
    continue
  fi
  for ((k = 0; k < ${#found[@]}; k++)); do
    window_figures "check$duty" "$check_window" "$delay_ps" "$k" 3 > "$run/check$duty.w$k" || continue
    for name in "${cases[@]}"; do
      if [ "${code[$duty,$name]}" = "${found[k]}" ]; then split[$duty,$name]=$(figure duty_pct "$run/check$duty.w$k"); fi
    done
  done
  for name in "${cases[@]}"; do say "input duty $duty %, comparator $name: split ${split[$duty,$name]:-none} %"; done
done

# input duties with every case corrected and measured
corrected=0
for duty in "${live[@]}"; do
  complete=1
  for name in "${cases[@]}"; do
    [ -n "${split[$duty,$name]:-}" ] || complete=0
  done
  corrected=$((corrected + complete))
done

# figures
[ -n "${split[*]:-}" ] || fail "no input duty reached the sampler clock pins"
all_splits=$(for key in "${!split[@]}"; do echo "${split[$key]}"; done)
echo "sch_duty_min_pct = $(echo "$all_splits" | sort -g | head -1)"
echo "sch_duty_max_pct = $(echo "$all_splits" | sort -g | tail -1)"
echo "sch_duty_inputs = $corrected"
echo "loop_failures = $failed_loops"
echo "detector_sigma_mv = $(calc "$sigma * 1e3")"
for name in "${cases[@]}"; do
  echo "threshold_${name}_chop0_pct = ${threshold0[$name]}"
  echo "threshold_${name}_chop1_pct = ${threshold1[$name]}"
done
for duty in "${live[@]}"; do
  for name in "${cases[@]}"; do
    echo "code_in${duty}_$name = ${code[$duty,$name]}"
    echo "margin_in${duty}_$name = ${margin[$duty,$name]}"
    [ -z "${split[$duty,$name]:-}" ] || echo "split_in${duty}_$name = ${split[$duty,$name]}"
  done
done

# a missing input duty or case fails the bench after its figures
[ "$corrected" = ${#duties[@]} ] || fail "$corrected of ${#duties[@]} input duties corrected and measured"
