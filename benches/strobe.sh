#!/bin/bash
# Strobe bench: duty loop closed on the transistor strobe path
set -euo pipefail
source benches/lib/common.sh
source benches/lib/slice.sh
source benches/lib/strobe_path.sh
source benches/lib/detector.sh

wires=1
duties=(40 45 50 55 60)
# check bursts as input duty and dly code, both ends and the middle of dly
pairs=(40:0 45:511 50:256 55:0 60:511)
# bus state before a check burst: hiz (idle bus, both lines at 0 V) or static (static preamble
# held from the operating point, longer than a read allows)
idle=hiz
while [ $# -gt 0 ]; do
  case $1 in
    --wires) wires=$2; shift 2 ;;
    --duties) read -r -a duties <<< "$2"; shift 2 ;;
    --pairs) read -r -a pairs <<< "$2"; shift 2 ;;
    --idle) idle=$2; shift 2 ;;
    *) fail "unknown option $1" ;;
  esac
done
cases=(nom pos neg)
[[ $idle == hiz || $idle == static ]] || fail "--idle takes hiz or static"
for pair in "${pairs[@]}"; do
  [[ $pair =~ ^[0-9]+:[0-9]+$ ]] || fail "check pair $pair is not DUTY:DLY"
  [[ " ${duties[*]} " == *" ${pair%%:*} "* ]] || fail "check pair $pair names an input duty that is not run"
  (( ${pair#*:} <= 511 )) || fail "check pair $pair has a dly code above 511"
done

# comparator offset: delvtrand on N1 (an input device of 8 fins), sigma 15 mV / sqrt(8) = 5.30 mV
sigma=$(calc "0.015 / sqrt(8)")
declare -A delvt=([nom]=0 [pos]=$(calc "3 * $sigma") [neg]=$(calc "-3 * $sigma"))

# shorter detector ramp than the lane's
# Fourteen decisions each way over 90 mV give the thresholds of the lane's 70 within 0.1 % of CK
# duty at tt, and the ramp's up and down halves still cancel the filter lag.
detector_ramp_decisions=14
detector_span=0.09
detector_hold=2.66667e-9

# logic's duty step: decision count of rtl/duty_loop.sv as tisdq_logic places it
loop_decisions=128

# integration of every deck but the detector's
# Trapezoidal integration at 1.5 ps holds the split of a check burst within 0.04 % of Gear at
# 0.5 ps, where Gear at 1 ps read up to 0.22 % high, and takes about two thirds of its CPU.
max_step=1.5

# stimulus timing
# The drivers and the pads sit at the static preamble in the operating point, and en rises half a
# period later. The gate opens 168 ps (tt) to 193 ps (ss) after en at fine code 0, so the strobe
# toggles from the second period to leave the gate about 100 ps before the first edge.
toggle=$(calc "2 * $T")
en_rise=$(calc "0.5 * $T")
pad_periods=12
cal_first=4
cal_periods=4
cal_dly_periods=8
dly_switch_delay=2
table_periods=5
trained_dly=256

# read burst on the real path, BL16
# The DRAM drivers leave high impedance at oe_rise and hold the static preamble for 4 periods, then
# toggle 4 periods of preamble, 8 data periods and the postamble.
oe_rise=20e-12
burst_static=4
burst_preamble=4
burst_data=8

# calibration codes spread around the prediction, so that the calibration spans a few points of
# dcc output duty and gives the gain of the path behind dcc
cal_spread=(-6 -3 0 3 6)

# dcc code that the loop will need, predicted from the input duty and then from the path
# The channel and rxdqs stretch the error, so 3.5 codes a point is used against the dcc's own 2.7.
anchor_code() { awk -v d="$1" 'BEGIN { c = 64 + int((50 - d) * 3.5 + 0.5 * ((50 - d) >= 0 ? 1 : -1)); print (c < 8 ? 8 : c > 119 ? 119 : c) }'; }
dcc_gain=0.36

declare -A cpu
planned=0

# size a deck, run it and book its CPU
run_deck() {
  local deck=$1 stop=$2 instances before after
  instances=$(count_instances "$run/$deck.sp")
  planned=$(calc "$planned + $instances * $stop * 1e9 * 0.04")
  say "$deck: $instances instances for $(calc "$stop * 1e9") ns, about $(calc "$instances * $stop * 1e9 * 0.04") CPU s by the sizing rule"
  before=$(cpu_seconds)
  spice "$deck.sp"
  after=$(cpu_seconds)
  cpu[$deck]=$(calc "$after - $before")
  say "$deck took ${cpu[$deck]} CPU s"
}

deck_head() {
  cat <<EOF
* tisdq strobe, $1, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param wires=$wires
.option klu gmin=1e-10 method=trap abstol=1e-10
.nodeset$bias_levels
EOF
}

transient() {
  local stop=$1 file=$2
  shift 2
  cat <<EOF
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save $*
tran ${max_step}p $stop 0 ${max_step}p
let last = time[length(time)-1]
echo tran-end \$&last $stop
wrdata $file $*
.endc
.end
EOF
}

# duty over whole cycles of one window: FILE SIGNAL [SIGNAL2] FROM TO
window_duty() {
  local file=$1
  shift
  if [ $# = 4 ]; then
    "$bin/tisdq-meas" duty2 "$file" "$1" "$2" --level "$half" --from "$3" --to "$4" 2> /dev/null
  else
    "$bin/tisdq-meas" duty "$file" "$1" --level "$half" --from "$2" --to "$3" 2> /dev/null
  fi
}

# bias rails, the start levels of every deck
say "bias rails"
{
  cat <<EOF
* tisdq strobe, bias rails, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param wires=$wires
vsup vdd 0 {vdd}
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd 0 bias
.control
op
print v(iref) v(nbias) v(xbias.pd) v(pbias)
.endc
.end
EOF
} > "$run/bias.sp"
spice bias.sp
bias_levels=$(awk '/^v\(/ { printf " %s=%s", $1, $3 }' "$run/bias.log")
[ "$(echo "$bias_levels" | wc -w)" = 4 ] || fail "no bias levels in bias.log"
say "bias levels$bias_levels"

# detector thresholds, three comparators side by side on the same ramp
say "detector thresholds, sigma $sigma V"
cpu_before=$(cpu_seconds)
detector_thresholds "$wires" "nom:${delvt[nom]}" "pos:${delvt[pos]}" "neg:${delvt[neg]}"
cpu[detector]=$(calc "$(cpu_seconds) - $cpu_before")
planned=$(calc "$planned + $(count_instances "$run/detector.sp") * $(awk '$1 == "tran" { print $3; exit }' "$run/detector.sp") * 1e9 * 0.04")
say "detector took ${cpu[detector]} CPU s at a 2 ps step"
declare -A threshold0 threshold1
for name in "${cases[@]}"; do
  threshold0[$name]=$(figure duty_chop0_pct "$run/detector_$name.fig")
  threshold1[$name]=$(figure duty_chop1_pct "$run/detector_$name.fig")
  say "comparator $name: thresholds ${threshold0[$name]} % and ${threshold1[$name]} % CK duty"
done

# pad waveforms: DRAM drivers, long channel, pads and termination into rxdqs, each duty long
# enough for the channel's tail to die out
say "pad waveforms through the long DQS channel"
declare -A pad_duty pad_end
# The channel's slow tail holds the pad duty low for tens of periods after a step of the line's
# mean level, and a period recorded early would bias the calibration. The deck therefore leaves
# high impedance, whose mean matches a 50 % strobe, and steps the duty outwards from 50 % by 5 %
# at a time, with 8 more periods after a larger step.
pad_order=($(printf '%s\n' "${duties[@]}" | awk '$1 <= 50' | sort -n -r) $(printf '%s\n' "${duties[@]}" | awk '$1 > 50' | sort -n))
pad_toggle=$(calc "$oe_rise + $burst_static * $T")
segments=()
previous=50
end=0
for duty in "${pad_order[@]}"; do
  jump=$(( duty > previous ? duty - previous : previous - duty ))
  periods=$pad_periods
  (( jump <= 5 )) || periods=$((pad_periods + 8))
  (( ${#segments[@]} > 0 )) || periods=$((pad_periods + 4))
  segments+=("$periods" "$duty")
  end=$((end + periods))
  pad_end[$duty]=$end
  previous=$duty
done
pad_stop=$(calc "$pad_toggle + $end * $T + 4 * $T")
# rxdqs's output and the load inverter's output carry their wires. Without them the ff deck stopped
# on "timestep too small" at the first strobe edges and ran again at half the step.
{
  deck_head "pad waveforms"
  slice_supplies
  echo "voes oedqs 0 PWL(0 0 $oe_rise 0 $(calc "$oe_rise + 20e-12") {vdd})"
  dqs_drive "$pad_toggle" "${segments[@]}"
  strobe_dqs_channel
  cat <<EOF
xrxs ft fc dqs nbias vdd 0 rxdqs
Nldn dqsb dqs 0 0 nmos_lvt l=20n nfin=2
Nldp dqsb dqs vdd vdd pmos_lvt l=20n nfin=2
Cwd dqs 0 {0.15f*cspread*wires}
Cwdb dqsb 0 {0.15f*cspread*wires}
EOF
  transient "$pad_stop" pads.txt "v(ft)" "v(fc)"
} > "$run/pads.sp"
run_deck pads "$pad_stop"
channel_delay=$(awk -v from="$pad_toggle" 'NR > 1 && $1 > from && $2 - $3 > 0 { print $1 - from; exit }' "$run/pads.txt")
[ -n "$channel_delay" ] || fail "no strobe edge at the pads"
read -r static_ft static_fc < <(awk -v at="$(calc "$pad_toggle + $channel_delay - 0.25 * $T")" 'NR > 1 && $1 >= at { print $2, $3; exit }' "$run/pads.txt")
say "static preamble at the pads $static_ft V and $static_fc V, first edge $(calc "$channel_delay * 1e12") ps after the driver's"
for duty in "${duties[@]}"; do
  to=$(calc "$pad_toggle + ${pad_end[$duty]} * $T + $channel_delay")
  pad_period "$run/pads.txt" "$to" > "$run/pads$duty.period" || fail "no full period at the pads at input duty $duty %"
  "$bin/tisdq-meas" duty "$run/pads.txt" "v(ft)" --level "$(awk '{ s += $2 } END { printf "%.6g", s / NR }' "$run/pads$duty.period")" \
    --from "$(calc "$to - 3 * $T")" --to "$to" > "$run/pads$duty.fig" 2> /dev/null || fail "no pad duty at input duty $duty %"
  pad_duty[$duty]=$(figure duty_pct "$run/pads$duty.fig")
  say "input duty $duty %: pad duty ${pad_duty[$duty]} % (ft against its mean) after ${pad_end[$duty]} periods of the deck"
done

# strobe path deck from ideal pad sources: NAME, then "periods duty code dly" quads
# The path is the lane's from rxdqs to the sampler clock pins, so the decks start from the static
# preamble's operating point and need no settling wait. A dly code changes 2 periods into its
# segment, after the last edges that the segment before reads have passed dly.
path_deck() {
  local name=$1 t stop k
  shift
  local -a items=("$@") pads=() schedule=() dly_schedule=()
  t=$toggle
  for ((k = 0; k < ${#items[@]}; k += 4)); do
    pads+=("${items[k]}" "$run/pads${items[k + 1]}.period")
    schedule+=("$t ${items[k + 2]}")
    dly_schedule+=("$(calc "$t + $dly_switch_delay * $T") ${items[k + 3]}")
    t=$(calc "$t + ${items[k]} * $T")
  done
  stop=$(calc "$t + 3.5 * $T")
  {
    deck_head "$name"
    slice_supplies
    pad_sources "$toggle" "$static_ft" "$static_fc" "${pads[@]}"
    strobe_chain "$en_rise" - 32
    printf '%s\n' "${schedule[@]}" | sed '1s/^[^ ]*/0/' | dcc_code_sources
    printf '%s\n' "${dly_schedule[@]}" | sed '1s/^[^ ]*/0/' | dly_code_sources
    strobe_loads
    transient "$stop" "$name.txt" "v(ft)" "v(fc)" "v(gout)" "v(dout)" "v(ck)" "v(ckb)"
  } > "$run/$name.sp"
  run_deck "$name" "$stop"
}

# latency of a node in a path deck from the first pad edge
path_latency() {
  local name=$1 node=$2 first
  first=$(first_crossing "$run/$name.txt" "$node" "$toggle") || return 1
  calc "$first - $toggle"
}

# window over the last two cycles of a segment ending at END at the pads, seen at a node
segment_window() {
  local end=$1 latency=$2
  echo "$(calc "$end + $latency - 2.875 * $T") $(calc "$end + $latency - 0.125 * $T")"
}

# calibration: every input duty at its predicted code through the whole path at the trained dly
# code, then each check pair away from it at the same dcc code, which gives the duty that dly adds
# there
say "calibration of the path at predicted codes"
declare -A anchor gout_duty cal_ck cal_split cal_dout latency dly_ck dly_split
items=()
for ((k = 0; k < ${#duties[@]}; k++)); do
  duty=${duties[k]}
  anchor[$duty]=$(( $(anchor_code "$duty") + cal_spread[k % 5] ))
  if (( k == 0 )); then periods=$cal_first; else periods=$cal_periods; fi
  items+=("$periods" "$duty" "${anchor[$duty]}" "$trained_dly")
done
moved_pairs=()
for pair in "${pairs[@]}"; do
  duty=${pair%%:*} dly=${pair#*:}
  (( dly == trained_dly )) && continue
  [[ " ${moved_pairs[*]:-} " == *" $pair "* ]] && continue
  moved_pairs+=("$pair")
  items+=("$cal_dly_periods" "$duty" "${anchor[$duty]}" "$dly")
done
path_deck cal "${items[@]}"
for node in gout dout ck; do
  latency[$node]=$(path_latency cal "v($node)") || fail "no strobe at $node in the calibration run"
done
# A gate that opens late swallows the first edges and moves every window by whole periods.
awk -v l="${latency[gout]}" -v t="$T" 'BEGIN { exit !(l < t / 2) }' || fail "the gate passed its first strobe edge $(calc "${latency[gout]} * 1e12") ps late"
say "latency from the pads: gout $(calc "${latency[gout]} * 1e12") ps, dout $(calc "${latency[dout]} * 1e12") ps, CK $(calc "${latency[ck]} * 1e12") ps"
end=$toggle
for ((k = 0; k < ${#duties[@]}; k++)); do
  duty=${duties[k]}
  end=$(calc "$end + ${items[4 * k]} * $T")
  window_duty "$run/cal.txt" "v(gout)" $(segment_window "$end" "${latency[gout]}") > "$run/cal$duty.gout" \
    || fail "no strobe at gout at input duty $duty %"
  window_duty "$run/cal.txt" "v(dout)" $(segment_window "$end" "${latency[dout]}") > "$run/cal$duty.dout" \
    || fail "no strobe at dout at input duty $duty %"
  window_duty "$run/cal.txt" "v(ck)" "v(ckb)" $(segment_window "$end" "${latency[ck]}") > "$run/cal$duty.ck" \
    || fail "no strobe at CK at input duty $duty %"
  gout_duty[$duty]=$(figure duty_pct "$run/cal$duty.gout")
  cal_dout[$duty]=$(figure duty_pct "$run/cal$duty.dout")
  cal_ck[$duty]=$(figure ck_duty_pct "$run/cal$duty.ck")
  cal_split[$duty]=$(figure duty_pct "$run/cal$duty.ck")
  say "input duty $duty %, code ${anchor[$duty]}: gout ${gout_duty[$duty]} %, dout ${cal_dout[$duty]} %, CK ${cal_ck[$duty]} %, split ${cal_split[$duty]} %"
done
# The latency to CK moves by up to about 0.6 periods over the dly code, so these windows start
# 4 periods into an 8-period segment and end a period before it, which holds whole cycles after
# the dly change at either end of dly. At ss the CK split still moves by 0.2 % from periods 5 to 7
# to periods 4 to 6, so the segment is not made shorter.
for ((k = ${#duties[@]}; k < ${#items[@]} / 4; k++)); do
  duty=${items[4 * k + 1]} dly=${items[4 * k + 3]}
  end=$(calc "$end + ${items[4 * k]} * $T")
  window_duty "$run/cal.txt" "v(ck)" "v(ckb)" "$(calc "$end - 4 * $T + ${latency[ck]}")" "$(calc "$end - $T + ${latency[ck]}")" \
    > "$run/cal${duty}_dly$dly.ck" || fail "no strobe at CK at input duty $duty %, dly $dly"
  dly_ck[$duty:$dly]=$(figure ck_duty_pct "$run/cal${duty}_dly$dly.ck")
  dly_split[$duty:$dly]=$(figure duty_pct "$run/cal${duty}_dly$dly.ck")
  say "input duty $duty %, code ${anchor[$duty]}, dly $dly: CK ${dly_ck[$duty:$dly]} %, split ${dly_split[$duty:$dly]} % against ${cal_split[$duty]} % at dly $trained_dly"
done
for duty in "${duties[@]}"; do
  dly_ck[$duty:$trained_dly]=${cal_ck[$duty]}
  dly_split[$duty:$trained_dly]=${cal_split[$duty]}
done

# behavioural source whose inverse has the given duty, 15 ps edges, with no breakpoints
# The source starts high, so each dcc copy starts from a low input as dcc does in the path decks.
# With a high input no operating point was found at ff, and the deck fell back to uic.
inverted_pulse() {
  local name=$1 node=$2 duty=$3 stop=$4
  awk -v name="$name" -v node="$node" -v duty="$duty" -v stop="$stop" -v period="$T" -v vdd="$vdd" -v edge=15e-12 '
    BEGIN {
      points = "0, " vdd
      low = vdd
      for (t = 20e-12; t < stop; t += period) {
        fall = t + (1 - duty / 100) * period
        points = points sprintf(", %.7g, %s, %.7g, %s, %.7g, %s, %.7g, 0", t - edge / 2, low, t + edge / 2, vdd, fall - edge / 2, vdd, fall + edge / 2)
        low = 0
      }
      print name " " node " 0 V=pwl(time, " points ")"
    }' | fold -w 200 -s | sed '/^B/!s/^/+ /'
}

# gain of the path behind dcc, CK duty against dout duty over the calibration
# dly and dsk pass a duty change at dout with a gain of about 1.6 at ss, so the copy's change from
# the calibration code is scaled by this gain.
path_gain=$(for duty in "${duties[@]}"; do echo "${cal_dout[$duty]} ${cal_ck[$duty]}"; done | awk '
  { n++; x += $1; y += $2; xx += $1 * $1; xy += $1 * $2 }
  END { d = n * xx - x * x; if (n < 2 || d / (n * n) < 0.25) { print 1; exit 1 } printf "%.4f", (n * xy - x * y) / d }') \
  || say "calibration spans less than 1 point of dout duty, so the path behind dcc is taken at a gain of 1"
say "gain of the path behind dcc: $path_gain"

# dcc table in a minimal context: one dcc a duty, driven at its gout duty through a kit inverter and
# loaded by the dly input, four codes around each code that the calibration points to (at the
# trained dly code and at each check pair's), the calibration code among them
# Each code is held five periods and read over the last three, because the rails settle within two.
say "dcc table"
declare -A table_codes copy_in
table_step=$(calc "$table_periods * $T")
table_start=$(calc "2 * $T")
for duty in "${duties[@]}"; do
  table_codes[$duty]=$(for ck in "${cal_ck[$duty]}" $(for pair in "${moved_pairs[@]:-}"; do [ "${pair%%:*}" != "$duty" ] || echo "${dly_ck[$pair]}"; done); do
      awk -v a="${anchor[$duty]}" -v ck="$ck" -v g="$(calc "$dcc_gain * $path_gain")" \
        'BEGIN { c = int(a + (50 - ck) / g + 0.5); print c - 10; print c - 4; print c + 4; print c + 10 }'
    done | awk -v a="${anchor[$duty]}" '{ print ($1 < 1 ? 1 : $1 > 126 ? 126 : $1) } END { print a }' | sort -n -u \
    | awk -v a="${anchor[$duty]}" '
      { if (n && $1 - kept[n] < 4) { if ($1 == a) kept[n] = a } else kept[++n] = $1 }
      END { for (i = 1; i <= n; i++) print kept[i] }' | tr '\n' ' ')
  say "input duty $duty %: table codes ${table_codes[$duty]}"
done
table_count=$(for duty in "${duties[@]}"; do echo "${table_codes[$duty]}" | wc -w; done | sort -n | tail -1)
# table deck, the first code held until table_start
table_deck() {
  table_stop=$(calc "$table_start + ($table_count + 0.1) * $table_step")
  {
    deck_head "dcc table"
    slice_supplies
    for duty in "${duties[@]}"; do
      cat <<EOF
$(inverted_pulse "Bs$duty" "s$duty" "${gout_duty[$duty]}" "$table_stop")
Nsp$duty in$duty s$duty vdd vdd pmos_lvt l=20n nfin=4
Nsn$duty in$duty s$duty 0 0 nmos_lvt l=20n nfin=4
Cwi$duty in$duty 0 {0.15f*cspread*wires}
xdcc$duty in$duty out$duty e${duty}_0 e${duty}_1 e${duty}_2 e${duty}_3 e${duty}_4 e${duty}_5 e${duty}_6 nbias pbias vdd 0 dcc
Nlp$duty l$duty out$duty vdd vdd pmos_lvt l=20n nfin=2
Nln$duty l$duty out$duty 0 0 nmos_lvt l=20n nfin=2
Nmp$duty m$duty l$duty vdd vdd pmos_lvt l=20n nfin=2
Nmn$duty m$duty l$duty 0 0 nmos_lvt l=20n nfin=2
Cwl$duty l$duty 0 {0.15f*cspread*wires}
Cwm$duty m$duty 0 {0.15f*cspread*wires}
EOF
      k=0
      for code in ${table_codes[$duty]}; do
        echo "$(calc "$table_start + $k * $table_step") $code"
        k=$((k + 1))
      done | sed '1s/^[^ ]*/0/' | dcc_code_sources "e${duty}_"
    done
    transient "$table_stop" table.txt $(for duty in "${duties[@]}"; do printf 'v(in%s) v(out%s) ' "$duty" "$duty"; done)
  } > "$run/table.sp"
}
table_deck

# start the table deck from its operating point, or else from rail levels
# Where the copies' leg nodes between an off switch and its leg are held only by leakage, no
# operating point may be found. The deck then starts from uic with the bias rails and each copy's
# dcc rails at the levels of one dcc at code 64. The copies' outputs stay stuck for about 0.65 ns
# after such a start, so the first code is then held 13 periods.
table_instances=$(count_instances "$run/table.sp")
planned=$(calc "$planned + $table_instances * $table_stop * 1e9 * 0.04")
say "table: $table_instances instances for $(calc "$table_stop * 1e9") ns, about $(calc "$table_instances * $table_stop * 1e9 * 0.04") CPU s by the sizing rule"
cpu_before=$(cpu_seconds)
if ! (spice table.sp); then
  say "no operating point for the table deck, starting it from the rail levels of one dcc at code 64"
  cat > "$run/rails.sp" <<EOF
* tisdq strobe, dcc rails, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param wires=$wires
.option klu gmin=1e-10 method=gear abstol=1e-10
.nodeset$bias_levels
vsup vdd 0 {vdd}
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd 0 bias
vin in 0 0
xdcc in out 0 0 0 0 0 0 vdd nbias pbias vdd 0 dcc
.control
op
print v(xdcc.unit_n) v(xdcc.unit_p) v(xdcc.pgate) v(xdcc.ngate)
.endc
.end
EOF
  spice rails.sp
  rails=$(awk '/^v\(xdcc\./ { name = $1; sub(/^v\(xdcc\./, "", name); sub(/\)$/, "", name); printf "%s=%s ", name, $3 }' "$run/rails.log")
  [ "$(echo "$rails" | wc -w)" = 4 ] || fail "no dcc rail levels in rails.log"
  say "dcc rails at code 64: $rails"
  levels_ic=".ic v(vdd)=$vdd$bias_levels"
  for duty in "${duties[@]}"; do
    levels_ic="$levels_ic$(for level in $rails; do printf ' v(xdcc%s.%s)=%s' "$duty" "${level%%=*}" "${level#*=}"; done)"
  done
  table_start=$(calc "8 * $T")
  table_deck
  sed -i -e "s/^\.nodeset.*/$levels_ic/" -e "s/^\(tran ${max_step}p [^ ]* 0 ${max_step}p\)$/\1 uic/" "$run/table.sp"
  spice table.sp
fi
cpu[table]=$(calc "$(cpu_seconds) - $cpu_before")
say "table took ${cpu[table]} CPU s"

# table of each duty: the path's CK duty and split at the calibration code, moved by the dcc copy's
# change from that code times the gain of the path behind dcc
settle_max=0
for duty in "${duties[@]}"; do
  window_duty "$run/table.txt" "v(in$duty)" 0 "$table_stop" > "$run/table$duty.in" || fail "no input at the dcc copy for $duty %"
  copy_in[$duty]=$(figure duty_pct "$run/table$duty.in")
  : > "$run/table$duty.copy"
  k=0
  for code in ${table_codes[$duty]}; do
    t1=$(calc "$table_start + ($k + 1) * $table_step")
    window_duty "$run/table.txt" "v(out$duty)" "$(calc "$t1 - 2.9 * $T")" "$(calc "$t1 - 0.05 * $T")" > "$run/table$duty.w$k" \
      || fail "no strobe at the dcc copy for $duty %, code $code"
    window_duty "$run/table.txt" "v(out$duty)" "$(calc "$t1 - 4.1 * $T")" "$(calc "$t1 - 2.1 * $T")" > "$run/table$duty.s$k" \
      || fail "no strobe at the dcc copy for $duty %, code $code"
    late=$(figure duty_pct "$run/table$duty.w$k")
    early=$(figure duty_pct "$run/table$duty.s$k")
    settle_max=$(awk -v a="$late" -v b="$early" -v m="$settle_max" 'BEGIN { d = a - b; if (d < 0) d = -d; printf "%.4g", (d > m ? d : m) }')
    echo "$code $late" >> "$run/table$duty.copy"
    k=$((k + 1))
  done
  copy_anchor=$(awk -v a="${anchor[$duty]}" '$1 == a { print $2 }' "$run/table$duty.copy")
  awk -v f="$copy_anchor" -v ck="${cal_ck[$duty]}" -v sp="${cal_split[$duty]}" \
    -v g="$path_gain" '{ printf "%d %.4f %.4f %.4f\n", $1, ck + g * ($2 - f), sp + g * ($2 - f), $2 }' "$run/table$duty.copy" > "$run/table$duty.table"
  say "input duty $duty %: copy input ${copy_in[$duty]} % against gout ${gout_duty[$duty]} %, copy at code ${anchor[$duty]} $copy_anchor % against dout ${cal_dout[$duty]} %; code, CK duty, split, copy duty:"
  sed 's/^/  /' "$run/table$duty.table" >&2
done
say "largest change over the last three periods of a table code: $settle_max %"

# table of each check pair away from the trained dly code: the duty table at that code, moved by
# the change that the calibration saw there
for pair in "${moved_pairs[@]:-}"; do
  [ -n "$pair" ] || continue
  duty=${pair%%:*} dly=${pair#*:}
  awk -v dc="$(calc "${dly_ck[$pair]} - ${cal_ck[$duty]}")" -v ds="$(calc "${dly_split[$pair]} - ${cal_split[$duty]}")" \
    '{ printf "%d %.4f %.4f %.4f\n", $1, $2 + dc, $3 + ds, $4 }' "$run/table$duty.table" > "$run/table${duty}_dly$dly.table"
done

# loop on each table with each comparator, as the logic's duty step runs
declare -A code margin
failed_loops=0
loop_keys=()
for duty in "${duties[@]}"; do loop_keys+=("$duty:$trained_dly"); done
for pair in "${moved_pairs[@]:-}"; do [ -z "$pair" ] || loop_keys+=("$pair"); done
for key in "${loop_keys[@]}"; do
  duty=${key%%:*} dly=${key#*:}
  if (( dly == trained_dly )); then table=$run/table$duty.table; else table=$run/table${duty}_dly$dly.table; fi
  for name in "${cases[@]}"; do
    tag=in${duty}_dly${dly}_$name
    if ! "$bin/tisdq-dutyloop" loop --table "$table" --threshold0 "${threshold0[$name]}" \
      --threshold1 "${threshold1[$name]}" --decisions "$loop_decisions" --trace "$run/loop_$tag.trace" \
      > "$run/loop_$tag.fig"; then
      failed_loops=$((failed_loops + 1))
      say "loop at input duty $duty %, dly $dly, comparator $name stopped at an end of the dcc span"
    fi
    code[$key,$name]=$(figure code "$run/loop_$tag.fig")
    margin[$key,$name]=$(figure margin "$run/loop_$tag.fig")
    say "input duty $duty %, dly $dly, comparator $name: code ${code[$key,$name]}, margin ${margin[$key,$name]}"
  done
done

# CK rises after FROM in a wrdata file with vector names, one a line
ck_rises() {
  awk -v from="$2" -v level="$half" '
    NR == 1 { for (k = 1; k <= NF; k++) if ($k == "v(ck)") column = k; if (!column) exit 1; next }
    $1 < from { next }
    started && previous <= level && $column > level { printf "%.9e\n", time + ($1 - time) * (level - previous) / ($column - previous) }
    { time = $1; previous = $column; started = 1 }' "$1"
}

# check burst on the real path: drivers, long DQS channel, pads and termination, with the detector
# clocked and chopping, at one dly code and the code that the loop found there
# The deck starts from high impedance, where termination holds both lines at 0 V, as a read that
# follows an idle bus does, or with --idle static from the static preamble held since the start.
check_deck() {
  local name=$1 duty=$2 dly=$3 dcc=$4 start en stop
  start=$(calc "$oe_rise + $burst_static * $T")
  en=$(calc "$oe_rise + $channel_delay + 0.5 * $burst_static * $T")
  # stop a period after the CK rise that ends the last data period, which covers the dly code's
  # share of the latency at either end
  stop=$(calc "$start + $channel_delay + ($burst_preamble + $burst_data + 1) * $T + ${latency[ck]}")
  {
    deck_head "check burst, input duty $duty %, dly $dly, dcc $dcc"
    slice_supplies
    if [ "$idle" = hiz ]; then
      echo "voes oedqs 0 PWL(0 0 $oe_rise 0 $(calc "$oe_rise + 20e-12") {vdd})"
    else
      echo "voes oedqs 0 {vdd}"
    fi
    dqs_drive "$start" "$((burst_preamble + burst_data + 4))" "$duty"
    strobe_dqs_channel
    strobe_chain "$en" "$dly" 32 clocked
    echo "0 $dcc" | dcc_code_sources
    strobe_loads
    transient "$stop" "$name.txt" "v(ft)" "v(fc)" "v(gout)" "v(ck)" "v(ckb)" "v(detclk)" "v(chop)"
  } > "$run/$name.sp"
  run_deck "$name" "$stop"
}

# check bursts, the split taken over every data period after the preamble
say "check bursts at the found codes"
declare -A split_min split_max split_first split_last
all_splits=()
measured_duties=()
for pair in "${pairs[@]}"; do
  duty=${pair%%:*} dly=${pair#*:}
  found=${code[$pair,nom]}
  name=check_in${duty}_dly$dly
  check_deck "$name" "$duty" "$dly" "$found"
  start=$(calc "$oe_rise + $burst_static * $T")
  first=$(awk -v from="$(calc "$start + 0.5 * $channel_delay")" 'NR > 1 && $1 > from && $2 - $3 > 0 { print $1; exit }' "$run/$name.txt")
  [ -n "$first" ] || fail "no strobe edge at the pads in $name"
  gate_latency=$(first_crossing "$run/$name.txt" "v(gout)" "$first") || fail "no strobe at gout in $name"
  gate_latency=$(calc "$gate_latency - $first")
  awk -v l="$gate_latency" -v t="$T" 'BEGIN { exit !(l < t / 2) }' || fail "the gate passed its first strobe edge $(calc "$gate_latency * 1e12") ps late in $name"
  mapfile -t rises < <(ck_rises "$run/$name.txt" "$first")
  need=$((burst_preamble + burst_data + 1))
  (( ${#rises[@]} >= need )) || fail "$name holds ${#rises[@]} CK rises after the first pad edge, $need needed"
  : > "$run/$name.periods"
  for ((k = burst_preamble; k < burst_preamble + burst_data; k++)); do
    window_duty "$run/$name.txt" "v(ck)" "v(ckb)" "$(calc "${rises[k]} - 2e-12")" "$(calc "${rises[k + 1]} + 2e-12")" > "$run/$name.p$k" \
      || fail "no split in data period $((k - burst_preamble + 1)) of $name"
    [ "$(figure cycles "$run/$name.p$k")" = 1 ] || fail "data period $((k - burst_preamble + 1)) of $name is not one CK cycle"
    echo "$((k - burst_preamble + 1)) $(figure duty_pct "$run/$name.p$k") $(figure ck_duty_pct "$run/$name.p$k")" >> "$run/$name.periods"
  done
  split_min[$pair]=$(awk 'NR == 1 || $2 < m { m = $2 } END { print m }' "$run/$name.periods")
  split_max[$pair]=$(awk 'NR == 1 || $2 > m { m = $2 } END { print m }' "$run/$name.periods")
  split_first[$pair]=$(awk 'NR == 1 { print $2 }' "$run/$name.periods")
  split_last[$pair]=$(awk 'END { print $2 }' "$run/$name.periods")
  all_splits+=("${split_min[$pair]}" "${split_max[$pair]}")
  say "input duty $duty %, dly $dly, dcc $found: gate $(calc "$gate_latency * 1e12") ps after the first pad edge; split by data period:"
  awk '{ printf "  period %d: split %s %%, CK duty %s %%\n", $1, $2, $3 }' "$run/$name.periods" >&2
  [[ " ${measured_duties[*]:-} " == *" $duty "* ]] || measured_duties+=("$duty")
done

# input duties corrected with every comparator and measured on the real path
corrected=0
for duty in "${measured_duties[@]}"; do
  complete=1
  for key in "${loop_keys[@]}"; do
    [ "${key%%:*}" = "$duty" ] || continue
    for name in "${cases[@]}"; do
      [ "${margin[$key,$name]}" != 0 ] || complete=0
    done
  done
  corrected=$((corrected + complete))
done

# figures
(( ${#all_splits[@]} > 0 )) || fail "no check burst reached the sampler clock pins"
echo "sch_duty_min_pct = $(printf '%s\n' "${all_splits[@]}" | sort -g | head -1)"
echo "sch_duty_max_pct = $(printf '%s\n' "${all_splits[@]}" | sort -g | tail -1)"
echo "sch_duty_inputs = $corrected"
echo "loop_failures = $failed_loops"
echo "detector_sigma_mv = $(calc "$sigma * 1e3")"
echo "table_settle_max_pct = $settle_max"
echo "path_gain = $path_gain"
for name in "${cases[@]}"; do
  echo "threshold_${name}_chop0_pct = ${threshold0[$name]}"
  echo "threshold_${name}_chop1_pct = ${threshold1[$name]}"
done
for duty in "${duties[@]}"; do
  echo "pad_duty_in${duty}_pct = ${pad_duty[$duty]}"
  echo "gout_duty_in${duty}_pct = ${gout_duty[$duty]}"
  echo "cal_code_in$duty = ${anchor[$duty]}"
  echo "cal_ck_duty_in${duty}_pct = ${cal_ck[$duty]}"
done
for key in "${loop_keys[@]}"; do
  tag=in${key%%:*}_dly${key#*:}
  echo "cal_split_${tag}_pct = ${dly_split[$key]}"
  for name in "${cases[@]}"; do
    echo "code_${tag}_$name = ${code[$key,$name]}"
    echo "margin_${tag}_$name = ${margin[$key,$name]}"
  done
done
for pair in "${pairs[@]}"; do
  tag=in${pair%%:*}_dly${pair#*:}
  echo "split_min_${tag}_pct = ${split_min[$pair]}"
  echo "split_max_${tag}_pct = ${split_max[$pair]}"
  echo "split_first_${tag}_pct = ${split_first[$pair]}"
  echo "split_last_${tag}_pct = ${split_last[$pair]}"
done
for deck in pads detector cal table; do echo "cpu_${deck}_s = ${cpu[$deck]}"; done
checks=0
for pair in "${pairs[@]}"; do checks=$(calc "$checks + ${cpu[check_in${pair%%:*}_dly${pair#*:}]}"); done
echo "cpu_check_s = $checks"
echo "cpu_s = $(cpu_seconds)"
echo "sized_cpu_s = $planned"

# A loop that ends at the dcc span is a result of the design, judged by sch_duty_inputs, and a
# burst that could not be measured has already failed the bench.
(( corrected >= ${#duties[@]} )) || say "$corrected of ${#duties[@]} input duties corrected with every comparator and measured"
