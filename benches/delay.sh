#!/bin/bash
# Delay bench
set -euo pipefail
source benches/lib/common.sh

wires=1
while [ $# -gt 0 ]; do
  case $1 in
    --wires) wires=$2; shift 2 ;;
    *) fail "unknown option $1" ;;
  esac
done

T=166.667e-12
edge=20e-12
# The source edges are centred 60 ps after each period start, as in a PULSE that starts at 50 ps.
source_start=60e-12

# estimate decks: a continuous strobe, each code held five periods and measured on its third edge
estimate_hold=5
estimate_measure=2

# stopped-strobe sweeps
# After the measured period of a code the strobe rests low until the falling edge has left the
# block, and only then do the code pins move. The pin ramps are centred 20 ps after the estimated
# output crossing and the next rising source edge 25 ps after that, so the ramps start once the
# output has crossed and end before the next edge leaves the source.
change_after=20e-12
restart_after=25e-12
# Each code is measured on its second period, because the first edges after the rest were up to
# 2.4 ps off in dly and 1.3 ps in dsk at ss. The settle codes run two periods more, and their
# measured edges are compared with the last ones.
dly_settle_codes="0 32 64 96 128 160 192 224 256 288 320 352 384 416 448 480 511"
# The dly sweep runs in four decks of 128 codes, each with its own warm-up, so a deck that stops on
# timestep too small reruns a quarter of the sweep at half the step and not all of it.
dly_parts="0-127 128-255 256-383 384-511"
dly_lead=20
dsk_settle_codes="0 16 32 48 63"

# transient maximum steps
# The dsk and ckgen decks keep their finer steps. sch_ckgen_skew_ps at ss sits within 0.07 ps of
# its limit and moved by 0.016 ps at twice the step, and dsk was compared at 2 ps only on an
# earlier cell. At 2 ps the rising dly steps moved by at most 0.051 ps.
dly_step=2p
dsk_step=1p
ckgen_step=0.5p

# ckgen copies: nominal and seeds 1 to 8 at the offset bench's mismatch sigma
ckgen_seeds=8
ckgen_sigma_mv=15
ckgen_from=0.4e-9
ckgen_stop=0.9e-9

deck_head() {
  cat <<EOF
* tisdq delay, $1, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param wires=$wires

* supplies and bias
vsup vdd 0 {vdd}
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd 0 bias
EOF
}

# continuous 6 GHz strobe, 20 ps edges
pulse_source() {
  echo "vsrc src 0 PULSE(0 {vdd} 50p 20p 20p $(calc "$T / 2 - 20e-12") $T)"
}

# two kit inverters from the source to node $1
source_driver() {
  cat <<EOF
Nsrc1n srcb src 0 0 nmos_lvt l=20n nfin=4
Nsrc1p srcb src vdd vdd pmos_lvt l=20n nfin=4
Nsrc2n $1 srcb 0 0 nmos_lvt l=20n nfin=4
Nsrc2p $1 srcb vdd vdd pmos_lvt l=20n nfin=4
Cwsrc $1 0 {0.15f*cspread*wires}
EOF
}

# dly with the two input stages of dist as its load
dly_block() {
  source_driver in
  cat <<EOF
xdly in out dc0 dc1 dc2 df0 df1 df2 df3 df4 df5 nbias pbias vdd 0 dly
Cwout out 0 {0.15f*cspread*wires}
Nd1n d1 out 0 0 nmos_lvt l=20n nfin=4
Nd1p d1 out vdd vdd pmos_lvt l=20n nfin=6
Nd2n d2 d1 0 0 nmos_lvt l=20n nfin=12
Nd2p d2 d1 vdd vdd pmos_lvt l=20n nfin=16
Cwd1 d1 0 {0.15f*cspread*wires}
Cwd2 d2 0 {4f*cspread*wires}
EOF
}

# shared levels of the clock loads
# The sampler inputs sit at the rxamp output common mode with 30 mV between them, the trim code is
# 32, and run rises after three periods so that the demuxes start from their cleared state.
load_levels() {
  cat <<EOF
vinp inp 0 {0.43+0.015}
vinn inn 0 {0.43-0.015}
vrun run 0 PWL(0 0 $(calc "3 * $T") 0 $(calc "3 * $T + 20e-12") {vdd})
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
EOF
}

# both samplers and both demuxes on the clock pair ck$1, ckb$1, as in the slice
clock_loads() {
  local s=$1
  cat <<EOF
xsme$s inp inn ck$s run qe$s t0 t1 t2 t3 t4 t5 nbias vdd 0 sampler
xsmo$s inp inn ckb$s run qo$s t0 t1 t2 t3 t4 t5 nbias vdd 0 sampler
xdme$s qe$s ck$s run qe0$s qe1$s qe2$s qe3$s wclke$s vdd 0 demux
xdmo$s qo$s ckb$s run qo0$s qo1$s qo2$s qo3$s wclko$s vdd 0 demux
Cwck$s ck$s 0 {0.15f*cspread*wires}
Cwckb$s ckb$s 0 {0.15f*cspread*wires}
Cwqe$s qe$s 0 {0.15f*cspread*wires}
Cwqo$s qo$s 0 {0.15f*cspread*wires}
EOF
}

# dist, dsk and ckgen with the slice clock loads
dsk_block() {
  source_driver din
  load_levels
  cat <<EOF
xdist din sin vdd 0 dist
xdsk sin kout dk0 dk1 dk2 dk3 dk4 dk5 vdd 0 dsk
Cwkout kout 0 {0.15f*cspread*wires}
xckg kout ck ckb vdd 0 ckgen
Cwrun run 0 {0.15f*cspread*wires}
EOF
  clock_loads ""
}

# transient from the supply and bias levels, since the path has no operating point at ff
deck_tail() {
  local stop=$1 file=$2 signals=$3 step
  case $4 in
    dly_block) step=$dly_step ;;
    dsk_block) step=$dsk_step ;;
  esac
  cat <<EOF
.ic v(vdd)=$vdd$bias_ic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save $signals
tran 1p $stop 0 $step uic
let last = time[length(time)-1]
echo tran-end \$&last $stop
wrdata $file $signals
.endc
.end
EOF
}

# estimate deck: continuous strobe, codes from a tisdq-stim schedule
# usage: estimate_deck NAME BLOCK SCHEDULE SIGNALS PINS...  with PINS as "pin width shift"
estimate_deck() {
  local name=$1 block=$2 schedule=$3 signals=$4 stop pin width shift
  shift 4
  stop=$(awk '!/^#/ { t = $4 } END { printf "%.6g", t + 3 * '"$T"' }' "$schedule")
  {
    deck_head "$name"
    pulse_source
    "$block"
    for pins in "$@"; do
      read -r pin width shift <<< "$pins"
      "$bin/tisdq-stim" codes --schedule "$schedule" --pin "$pin" --width "$width" --shift "$shift" --rise 20p
    done
    deck_tail "$stop" "$name.txt" "$signals" "$block"
  } > "$run/$name.sp"
}

# stopped-strobe schedule and source
# usage: stopped_schedule NAME FIRST LAST LATENCY WARMUP RISE_TABLE FALL_TABLE SETTLE_CODES LEAD
# Writes NAME.schedule, NAME.pins (the same with the LEAD slots, for the code pins), NAME.source
# (the strobe as a PWL) and NAME.stop. Every code gets a lead period and then its measured period
# (pass 0). A settle code gets two more, its last rising edge is pass 1 and its first pass 2.
# The warm-up is followed by LEAD unmeasured slots of the codes before FIRST (code 0 below it), so
# that the first measured code follows the slots of a running sweep. dly needs twenty, because the
# line is still settling after the warm-up and the first code of a deck read 1.08 ps late at ss.
stopped_schedule() {
  local name=$1
  awk -v first="$2" -v last="$3" -v latency="$4" -v warmup="$5" -v settle="$8" -v T="$T" \
    -v lead="$9" -v edge="$edge" -v start="$source_start" -v change_after="$change_after" \
    -v restart_after="$restart_after" -v vdd="$vdd" \
    -v schedule="$run/$name.schedule" -v pins="$run/$name.pins" -v source="$run/$name.source" \
    -v stopfile="$run/$name.stop" '
    # read both estimate tables
    FNR == 1 { table++ }
    /^#/ { next }
    table == 1 { rise_code[++nrise] = $1; rise_delay[nrise] = $2 * 1e-12 }
    table == 2 { fall_code[++nfall] = $1; fall_delay[nfall] = $2 * 1e-12 }

    function estimate(code, codes, delays, n,   k) {
      if (code <= codes[1]) return delays[1]
      for (k = 2; k <= n; k++)
        if (code <= codes[k])
          return delays[k-1] + (delays[k] - delays[k-1]) * (code - codes[k-1]) / (codes[k] - codes[k-1])
      return delays[n]
    }
    function pulse(rise) {
      printf "+ %.10g 0 %.10g %s %.10g %s %.10g 0\n", rise - edge / 2, rise + edge / 2, vdd,
        rise + T / 2 - edge / 2, vdd, rise + T / 2 + edge / 2 > source
    }
    function entry(code, change, rise, pass,   line) {
      line = sprintf("%d %.10g %.10g %.10g %d", code, change, rise + latency - T / 4, rise + latency + T / 4, pass)
      print line > pins
      if (change > 0) print line > schedule
    }
    # end of a code: both output edges of its last period have crossed
    function clear_time(rise, code,   rising, falling) {
      rising = rise + latency + estimate(code, rise_code, rise_delay, nrise)
      falling = rise + T / 2 + latency + estimate(code, fall_code, fall_delay, nfall)
      return (rising > falling ? rising : falling) + change_after
    }

    END {
      if (nrise < 2 || nfall < 2) { print "stopped_schedule: fewer than two estimates" > "/dev/stderr"; exit 1 }
      n = split(settle, list, " ")
      for (k = 1; k <= n; k++) held[list[k]] = 1

      print "# code change_s edge_from_s edge_to_s pass" > schedule
      print "# code change_s edge_from_s edge_to_s pass" > pins
      print "vsrc src 0 PWL(0 0" > source

      # warm-up periods, then the unmeasured slots
      if (lead < 1) { print "stopped_schedule: no lead slot" > "/dev/stderr"; exit 1 }
      code = first - lead < 0 ? 0 : first - lead
      for (j = 0; j < warmup; j++) pulse(start + j * T)
      change = clear_time(start + (warmup - 1) * T, code)
      for (k = lead; k >= 1; k--) {
        code = first - k < 0 ? 0 : first - k
        rise = change + restart_after
        printf "%d %.10g %.10g %.10g 0\n", code, k == lead ? 0 : change, rise + T + latency - T / 4,
          rise + T + latency + T / 4 > pins
        pulse(rise)
        pulse(rise + T)
        change = clear_time(rise + T, code)
      }

      for (code = first; code <= last; code++) {
        rise = change + restart_after
        entry(code, change, rise + T, 0)
        count = code in held ? 4 : 2
        if (code in held) {
          entry(code, change + 1e-12, rise + 3 * T, 1)
          entry(code, change + 2e-12, rise, 2)
        }
        for (j = 0; j < count; j++) pulse(rise + j * T)
        change = clear_time(rise + (count - 1) * T, code)
      }
      print "+ )" > source
      printf "%.6g\n", change + T / 2 > stopfile
    }' "$6" "$7" || fail "no stopped-strobe schedule for $name"
}

# stopped-strobe sweep deck
# usage: stopped_deck NAME BLOCK SIGNALS PINS...
stopped_deck() {
  local name=$1 block=$2 signals=$3 pin width shift
  shift 3
  {
    deck_head "$name"
    cat "$run/$name.source"
    "$block"
    for pins in "$@"; do
      read -r pin width shift <<< "$pins"
      "$bin/tisdq-stim" codes --schedule "$run/$name.pins" --pin "$pin" --width "$width" --shift "$shift" --rise 20p
    done
    deck_tail "$(cat "$run/$name.stop")" "$name.txt" "$signals" "$block"
  } > "$run/$name.sp"
}

# append one deck of a split sweep to NAME.txt and NAME.schedule, its times moved OFFSET later
# usage: join_part NAME PART OFFSET
join_part() {
  local name=$1 part=$2 offset=$3
  awk -v offset="$offset" -v head="$([ -s "$run/$name.txt" ] && echo 0 || echo 1)" '
    NR == 1 { if (head) print; next }
    !head && $1 <= 0 { next }
    { $1 = sprintf("%.12e", $1 + offset); print }' "$run/$part.txt" >> "$run/$name.txt"
  awk -v offset="$offset" -v head="$([ -s "$run/$name.schedule" ] && echo 0 || echo 1)" '
    /^#/ { if (head) print; next }
    { printf "%d %.12g %.12g %.12g %d\n", $1, $2 + offset, $3 + offset, $4 + offset, $5 }' \
    "$run/$part.schedule" >> "$run/$name.schedule"
}

# time from a source edge centre to the measured input crossing, from an estimate table
# usage: latency TABLE FIRST_EDGE  (FIRST_EDGE the schedule time of the first measured edge)
latency() {
  awk -v planned="$2" -v offset="$(calc "75e-12 - $source_start")" '!/^#/ && $4 == 0 {
      printf "%.6g", $3 * 1e-12 - (planned - offset); found = 1; exit }
    END { exit !found }' "$1" || fail "no input edge in $1"
}

# measure a stopped sweep: rising and falling tables, duty change and settling errors
# usage: measure_stopped NAME IN OUT PREFIX MIN_DELAY
measure_stopped() {
  local name=$1 in=$2 out=$3 prefix=$4 min=$5 direction pass table shift edge_option
  "$bin/tisdq-meas" sweep "$run/$name.txt" "$in" "$out" --level "$half" --period "$T" --min-delay "$min" \
    --schedule "$run/$name.schedule" --table "$run/$name.table" --prefix "sch_${prefix}_" > "$run/$name.fig"
  "$bin/tisdq-meas" sweep "$run/$name.txt" "$in" "$out" --level "$half" --period "$T" --min-delay "$min" \
    --edge fall --shift "$(calc "$T / 2")" --schedule "$run/$name.schedule" --table "$run/${name}_fall.table" \
    --prefix "${prefix}_fall_" > "$run/${name}_fall.fig"
  "$bin/tisdq-meas" duty-change "$run/$name.table" "$run/${name}_fall.table" --period "$T" \
    --prefix "${prefix}_" > "$run/${name}_duty.fig"

  # later and first edges of the settle codes, both directions
  for direction in rise fall; do
    shift=0 edge_option=rise
    [ $direction = rise ] || { shift=$(calc "$T / 2"); edge_option=fall; }
    for pass in 1 2; do
      "$bin/tisdq-meas" sweep "$run/$name.txt" "$in" "$out" --level "$half" --period "$T" --min-delay "$min" \
        --edge $edge_option --shift "$shift" --pass $pass --schedule "$run/$name.schedule" \
        --table "$run/${name}_pass${pass}_$direction.table" --prefix "pass${pass}_" > "$run/${name}_pass${pass}_$direction.fig"
    done
    table=$run/$name.table
    [ $direction = rise ] || table=$run/${name}_fall.table
    awk 'NR == FNR { if (!/^#/) held[$1] = 1; next } /^#/ || ($1 in held)' \
      "$run/${name}_pass1_$direction.table" "$table" > "$run/${name}_pass0_$direction.table"

    # duty-change gives the second table less the first in percent of --period, so a 100 ps
    # period reads in picoseconds.
    "$bin/tisdq-meas" duty-change "$run/${name}_pass0_$direction.table" "$run/${name}_pass1_$direction.table" \
      --period 100e-12 --prefix settle_ > "$run/${name}_settle_$direction.fig"
    "$bin/tisdq-meas" duty-change "$run/${name}_pass2_$direction.table" "$run/${name}_pass1_$direction.table" \
      --period 100e-12 --prefix settle_ > "$run/${name}_first_$direction.fig"
  done
}

# time from the last output crossing of each code to the start of the next code ramps, least over the codes
# The tables give every measured edge and the pass 1 tables the last edges of the settle codes.
# usage: change_margin NAME
change_margin() {
  local name=$1
  awk -v ramp=20e-12 '
    FNR == 1 { file++ }
    /^#/ { next }
    file == 1 { if (last != "" && last != $1) change[last] = $2; last = $1; next }
    { cross = ($3 + $2) * 1e-12; if (!($1 in late) || cross > late[$1]) late[$1] = cross }
    END {
      least = 1
      for (code in change) if (change[code] - ramp / 2 - late[code] < least) least = change[code] - ramp / 2 - late[code]
      printf "%.2f\n", least * 1e12
    }' "$run/$name.schedule" "$run/$name.table" "$run/${name}_fall.table" \
    "$run/${name}_pass1_rise.table" "$run/${name}_pass1_fall.table"
}

# dly step and monotonicity rows, the worse of the two edges
# The falling output edge becomes the CKB rise that samples the odd bit, so it is judged as the
# rising one is. Either edge without a figure leaves the row at nan.
# usage: worse_edge NAME  (NAME step_max_ps or nonmonotonic)
worse_edge() {
  local name=$1 rise fall
  rise=$(figure "sch_dly_$name" "$run/dly.fig")
  fall=$(figure "dly_fall_$name" "$run/dly_fall.fig")
  echo "dly_rise_$name = $rise"
  echo "dly_fall_$name = $fall"
  awk -v name="$name" -v rise="$rise" -v fall="$fall" 'BEGIN {
    if (rise == "nan" || fall == "nan") { printf "sch_dly_%s = nan\n", name; exit }
    printf "sch_dly_%s = %s\n", name, (fall + 0 > rise + 0 ? fall : rise) }'
}

# largest magnitude over both edges of a settle comparison, nan when an edge is lost
# usage: largest_shift NAME KIND  (KIND settle or first)
largest_shift() {
  local name=$1 kind=$2 direction
  for direction in rise fall; do
    echo "$(figure settle_duty_shift_low_pct "$run/${name}_${kind}_$direction.fig")" \
      "$(figure settle_duty_shift_high_pct "$run/${name}_${kind}_$direction.fig")"
  done | awk '{ for (k = 1; k <= 2; k++) { if ($k == "nan") bad = 1; v = $k < 0 ? -$k : $k; if (v > worst) worst = v } }
    END { if (bad) print "nan"; else printf "%.4f\n", worst }'
}

cpu0=$(cpu_seconds)

# bias rails at this corner, from the bias block alone
cat > "$run/bias.sp" <<EOF
* tisdq delay, bias rails, $SIGNOFF_CORNER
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
spice bias.sp
bias_ic=$(awk '/^v\(/ && NF == 3 && $3 ~ /^[-0-9.eE+]+$/ { printf " %s=%s", $1, $3 }' "$run/bias.log")
[ "$(wc -w <<< "$bias_ic")" = 4 ] || fail "no bias levels in bias.log"
say "bias levels$bias_ic"

# dly estimates at the tap codes and code 511
# Sixteen periods first settle the DAC bias from its start at 0 V. The same deck gives the duty
# shift of dly at these codes, because both edges of the measured period pass with the code settled.
dly_warmup=16
dly_first_edge=$(calc "75e-12 + $dly_warmup * $T")
"$bin/tisdq-stim" schedule --first 0 --last 511 --step 64 --period "$T" --first-edge "$dly_first_edge" \
  --hold "$estimate_hold" --measure "$estimate_measure" --out "$run/dly_taps.schedule"
estimate_deck dly_taps dly_block "$run/dly_taps.schedule" "v(in) v(out)" "df 6 0" "dc 3 6"
spice dly_taps.sp
"$bin/tisdq-meas" sweep "$run/dly_taps.txt" "v(in)" "v(out)" --level "$half" --period "$T" \
  --schedule "$run/dly_taps.schedule" --table "$run/dly_taps.table" --prefix taps_ > "$run/dly_taps.fig"
"$bin/tisdq-meas" sweep "$run/dly_taps.txt" "v(in)" "v(out)" --level "$half" --period "$T" --edge fall \
  --shift "$(calc "$T / 2")" --schedule "$run/dly_taps.schedule" --table "$run/dly_taps_fall.table" \
  --prefix taps_fall_ > "$run/dly_taps_fall.fig"
"$bin/tisdq-meas" duty-change "$run/dly_taps.table" "$run/dly_taps_fall.table" --period "$T" \
  --prefix dly_taps_ > "$run/dly_taps_duty.fig"

# dly sweep over every code with the strobe stopped at each change
# Without a delay at every tap code there is no estimate, and the dly rows get no value.
if [ "$(figure taps_lost "$run/dly_taps.fig")" = 0 ] && [ "$(figure taps_fall_lost "$run/dly_taps_fall.fig")" = 0 ]; then
  dly_latency=$(latency "$run/dly_taps.table" "$(calc "$dly_first_edge + $estimate_measure * $T")")
  : > "$run/dly.txt"
  : > "$run/dly.schedule"
  offset=0
  for part in $dly_parts; do
    first=${part%-*}
    stopped_schedule "dly_$first" "$first" "${part#*-}" "$dly_latency" "$dly_warmup" \
      "$run/dly_taps.table" "$run/dly_taps_fall.table" "$dly_settle_codes" "$dly_lead"
    say "dly sweep, codes $part: input $(calc "$dly_latency * 1e12") ps after the source, stop at $(cat "$run/dly_${part%-*}.stop") s"
    stopped_deck "dly_${part%-*}" dly_block "v(in) v(out)" "df 6 0" "dc 3 6"
    spice "dly_${part%-*}.sp"
    join_part dly "dly_${part%-*}" "$offset"
    # Sum to twelve digits, because calc keeps six and a deck could then start before the last one ends.
    offset=$(awk -v a="$offset" -v b="$(cat "$run/dly_${part%-*}.stop")" 'BEGIN { printf "%.12g", a + b }')
  done
  dly_min=$(awk '!/^#/ && $1 == 0 { d = $2 * 1e-12 - '"$T"' / 2; printf "%.6g", (d > 0 ? d : 0) }' "$run/dly_taps.table")
  measure_stopped dly "v(in)" "v(out)" dly "$dly_min"
  dly_margin=$(change_margin dly)
  dly_settle=$(largest_shift dly settle)
  dly_first=$(largest_shift dly first)
else
  say "dly passes no strobe at a tap code, so its sweep is not run"
  printf 'sch_dly_range_ps = nan\nsch_dly_step_max_ps = nan\nsch_dly_nonmonotonic = nan\n' > "$run/dly.fig"
  printf 'dly_fall_step_max_ps = nan\ndly_fall_nonmonotonic = nan\n' > "$run/dly_fall.fig"
  printf 'dly_duty_change_pct = nan\n' > "$run/dly_duty.fig"
  dly_settle=nan dly_first=nan dly_margin=nan
fi
cpu1=$(cpu_seconds)

# dsk estimates at codes 0, 32 and 63, three periods each after four warm-up periods
# dsk has no bias of its own, and its whole delay stays under a period at every corner.
dsk_warmup=4
dsk_first_edge=$(calc "75e-12 + $dsk_warmup * $T")
"$bin/tisdq-stim" schedule --first 0 --last 63 --step 32 --period "$T" --first-edge "$dsk_first_edge" \
  --hold 3 --measure 1 --out "$run/dsk_ends.schedule"
estimate_deck dsk_ends dsk_block "$run/dsk_ends.schedule" "v(sin) v(kout)" "dk 6 0"
spice dsk_ends.sp
"$bin/tisdq-meas" sweep "$run/dsk_ends.txt" "v(sin)" "v(kout)" --level "$half" --period "$T" \
  --schedule "$run/dsk_ends.schedule" --table "$run/dsk_ends.table" --prefix ends_ > "$run/dsk_ends.fig"
"$bin/tisdq-meas" sweep "$run/dsk_ends.txt" "v(sin)" "v(kout)" --level "$half" --period "$T" --edge fall \
  --shift "$(calc "$T / 2")" --schedule "$run/dsk_ends.schedule" --table "$run/dsk_ends_fall.table" \
  --prefix ends_fall_ > "$run/dsk_ends_fall.fig"

# dsk sweep over every code with the strobe stopped at each change
if [ "$(figure ends_lost "$run/dsk_ends.fig")" = 0 ] && [ "$(figure ends_fall_lost "$run/dsk_ends_fall.fig")" = 0 ]; then
  dsk_latency=$(latency "$run/dsk_ends.table" "$(calc "$dsk_first_edge + 1 * $T")")
  stopped_schedule dsk 0 63 "$dsk_latency" "$dsk_warmup" "$run/dsk_ends.table" "$run/dsk_ends_fall.table" \
    "$dsk_settle_codes" 1
  say "dsk sweep: input $(calc "$dsk_latency * 1e12") ps after the source, stop at $(cat "$run/dsk.stop") s"
  stopped_deck dsk dsk_block "v(sin) v(kout)" "dk 6 0"
  spice dsk.sp
  measure_stopped dsk "v(sin)" "v(kout)" dsk 0
  dsk_margin=$(change_margin dsk)
  dsk_settle=$(largest_shift dsk settle)
  dsk_first=$(largest_shift dsk first)
else
  say "dsk passes no strobe at an end code, so its sweep is not run"
  printf 'sch_dsk_range_ps = nan\nsch_dsk_step_max_ps = nan\nsch_dsk_nonmonotonic = nan\n' > "$run/dsk.fig"
  printf 'dsk_duty_change_pct = nan\n' > "$run/dsk_duty.fig"
  dsk_settle=nan dsk_first=nan dsk_margin=nan
fi
cpu2=$(cpu_seconds)

# ckgen CK to CKB skew, nominal and mismatch seeds 1 to 8
# Every copy has its own two-inverter driver from the ideal strobe and its own samplers and
# demuxes, so the copies do not load each other.
say "ckgen skew, nominal and seeds 1 to $ckgen_seeds, sigma $ckgen_sigma_mv mV / sqrt(nfin)"
: > "$run/ckgen_copies.sp"
for ((s = 1; s <= ckgen_seeds; s++)); do
  "$bin/tisdq-mismatch" --top ckgen --seed "$s" --name "ckgen_s$s" --sigma-mv "$ckgen_sigma_mv" \
    "$SIGNOFF_NETLIST" >> "$run/ckgen_copies.sp" 2>> "$run/ckgen_mismatch.log" \
    || { cat "$run/ckgen_mismatch.log" >&2; fail "tisdq-mismatch failed on ckgen seed $s"; }
done
ckgen_names=(nom)
for ((s = 1; s <= ckgen_seeds; s++)); do ckgen_names+=("s$s"); done
{
  deck_head "ckgen skew"
  echo ".include \"$run/ckgen_copies.sp\""
  pulse_source
  load_levels
  echo "Cwrun run 0 {0.15f*cspread*wires}"
  for name in "${ckgen_names[@]}"; do
    cell=ckgen; [ "$name" = nom ] || cell=ckgen_$name
    cat <<EOF
Nd1n_$name d1_$name src 0 0 nmos_lvt l=20n nfin=2
Nd1p_$name d1_$name src vdd vdd pmos_lvt l=20n nfin=3
Nd2n_$name in_$name d1_$name 0 0 nmos_lvt l=20n nfin=3
Nd2p_$name in_$name d1_$name vdd vdd pmos_lvt l=20n nfin=4
Cwin_$name in_$name 0 {0.15f*cspread*wires}
x_$name in_$name ck_$name ckb_$name vdd 0 $cell
EOF
    clock_loads "_$name"
  done
  cat <<EOF
.ic v(vdd)=$vdd$bias_ic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save $(for name in "${ckgen_names[@]}"; do printf 'v(ck_%s) v(ckb_%s) ' "$name" "$name"; done)
tran 0.5p $ckgen_stop 0 $ckgen_step uic
let last = time[length(time)-1]
echo tran-end \$&last $ckgen_stop
wrdata ckgen.txt $(for name in "${ckgen_names[@]}"; do printf 'v(ck_%s) v(ckb_%s) ' "$name" "$name"; done)
.endc
.end
EOF
} > "$run/ckgen.sp"
spice ckgen.sp
: > "$run/ckgen.fig"
for name in "${ckgen_names[@]}"; do
  "$bin/tisdq-meas" duty2 "$run/ckgen.txt" "v(ck_$name)" "v(ckb_$name)" --level "$half" --from "$ckgen_from" \
    --prefix "ckgen_${name}_" >> "$run/ckgen.fig" || fail "no CK to CKB skew for ckgen copy $name"
done
cpu3=$(cpu_seconds)

# figures
awk '$1 != "sch_dly_step_max_ps" && $1 != "sch_dly_nonmonotonic"' "$run/dly.fig"
worse_edge step_max_ps
worse_edge nonmonotonic
echo "sch_dly_settle_ps = $dly_settle"
echo "sch_dly_first_edge_error_ps = $dly_first"
echo "dly_change_margin_ps = $dly_margin"
echo "sch_dly_duty_change_pct = $(figure dly_duty_change_pct "$run/dly_duty.fig")"
awk '$1 ~ /^taps_(range_ps|first_delay_ps)$/ { sub(/^taps_/, "dly_taps_"); print }' "$run/dly_taps.fig"
echo "sch_dly_taps_duty_change_pct = $(figure dly_taps_duty_change_pct "$run/dly_taps_duty.fig")"
cat "$run/dsk.fig"
echo "sch_dsk_settle_ps = $dsk_settle"
echo "sch_dsk_first_edge_error_ps = $dsk_first"
echo "dsk_change_margin_ps = $dsk_margin"
echo "sch_dsk_duty_change_pct = $(figure dsk_duty_change_pct "$run/dsk_duty.fig")"
awk -v copies="$((ckgen_seeds + 1))" '$1 ~ /^ckgen_.*_skew_worst_ps$/ { if ($3 > worst) worst = $3; n++ }
  END { if (n != copies) exit 1; printf "sch_ckgen_skew_ps = %.3f\n", worst }' "$run/ckgen.fig" \
  || fail "ckgen skew missing for some copy"
echo "sch_ckgen_skew_nominal_ps = $(figure ckgen_nom_skew_worst_ps "$run/ckgen.fig")"
echo "cpu_dly_s = $(calc "$cpu1 - $cpu0")"
echo "cpu_dsk_s = $(calc "$cpu2 - $cpu1")"
echo "cpu_ckgen_s = $(calc "$cpu3 - $cpu2")"
echo "cpu_s = $(cpu_seconds)"
