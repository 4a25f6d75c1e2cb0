#!/bin/bash
# Lane bench: PRBS7 through driver, pads, channel and the transistor slice
set -euo pipefail
source benches/lib/common.sh
source benches/lib/slice.sh
source benches/lib/detector.sh

route=long
wires=1
reads=2
bursts_per_read=4
max_step=1p
while [ $# -gt 0 ]; do
  case $1 in
    --route) route=$2; shift 2 ;;
    --wires) wires=$2; shift 2 ;;
    --reads) reads=$2; shift 2 ;;
    --bursts-per-read) bursts_per_read=$2; shift 2 ;;
    --max-step) max_step=$2; shift 2 ;;
    *) fail "unknown option $1" ;;
  esac
done
case $route in
  long) termination='{vdd}' ;;
  short) termination=0 ;;
  *) fail "unknown route $route" ;;
esac
(( reads >= 1 && bursts_per_read >= 1 )) || fail "a run needs one read of one burst at least"
[[ $max_step =~ ^[0-9]+([.][0-9]+)?p$ ]] || fail "give the maximum step in ps, as 2p (not $max_step)"

# read timing: seamless BL32 bursts, reads spaced by a whole number of controller cycles
# Eight strobe periods make one controller cycle. A read is spaced so that en, which rises up to about
# seven periods before the read on the grid, can fall after the read's tail and stay low one cycle.
data_periods=$((16 * bursts_per_read))
read_periods=$((4 + 4 + data_periods + 4 + 2))
spacing_periods=$(( ((read_periods + 7 + 7) / 8 + 1) * 8 ))
gap_periods=$((spacing_periods - read_periods))
read_period=$(calc "$spacing_periods * $T")

# controller grid from 0.2 ns, first read two periods in
# The grid's phase to the strobe is free, so it starts early enough for en to rise on it before the
# first read. The lane then spends no whole idle cycle ahead of its first preamble.
grid_start=200e-12
start=$(calc "2 * $T")
first_edge=$(calc "$start + 4 * $T")
first_data=$(calc "$start + 8 * $T")

# stop six periods after the last read's tail
# A demux hands out its last nibble on the third CK rise of the postamble, which reaches the pins about
# 81 periods after the read starts at ss. A stop only two periods after the tail cut that nibble off.
stop=$(calc "$start + ($reads - 1) * $read_period + ($read_periods + 6) * $T")

# the victim's PRBS7 runs on over every read; the aggressors carry it 42 and 85 bits on
victim_seed=37
aggressor_skips=(42 85)

# the demux's first nibble out holds its reset state, so a sampler's received bit i is its bit i - 4
nibble_lead=4

# deck header shared by every run of this bench
deck_head() {
  cat <<EOF2
* tisdq lane, $route channel, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/ip/top/slice.sp"
$(channel_files "$route")
.param wires=$wires
.option klu gmin=1e-10 method=gear abstol=1e-10
${bias_guess:-}
EOF2
}

# transient, end check and the probes written for the C++ measurements
# Every deck runs at the same maximum step, because the strobe path's delay moves by 1.7 ps from 1 ps
# to 1.5 ps at ss and the calibration codes must hold in the lane. The bench stays at 1 ps: at 1.25 ps
# and 1.5 ps the ff lane deck stopped on "timestep too small" at 2.44 ns, and at 1.5 ps the tt eye
# width moved by one 1/64 UI bin.
transient() {
  local stop=$1 start_mode=$2; shift 2
  # keep only the vectors that the lines below read, since storing every node costs CPU
  local vectors
  vectors=$(printf '%s\n' "$@" | grep -oE '[vi]\([^()]+\)' | sort -u | tr '\n' ' ')
  [ -n "$vectors" ] || fail "transient without a vector to write"
  cat <<EOF2
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save $vectors
tran 1p $stop 0 $max_step $start_mode
let last = time[length(time)-1]
echo tran-end \$&last $stop
EOF2
  printf '%s\n' "$@" .endc .end
}

# strobe and data sources: NAME PREFIX READS DATA_PERIODS [DUTY]
stimulus() {
  local prefix=$1 n=$2 data=$3 duty=${4:-50} k
  local timing=(--period "$T" --rise 20p --delay "$start" --static 4 --toggle 4 --data "$data" --post 4 --tail 2
                --bursts "$n" --gap "$(calc "$gap_periods * $T")")
  "$bin/tisdq-stim" dqs "${timing[@]}" --duty "$duty" --true-name vst --true-plus st0 --true-minus 0 \
    --complement-name vsc --complement-plus sc0 --complement-minus 0 \
    --enable-name voes --enable-plus oedqs --enable-minus 0 > "$run/$prefix.dqs.inc"
  "$bin/tisdq-stim" burst --seed "$victim_seed" "${timing[@]}" --idle 0 --name vsv --plus dv0 --minus 0 \
    --enable-name voed --enable-plus oedq --enable-minus 0 --sent "$run/$prefix.sent" \
    --figures "$run/$prefix.prbs.fig" > "$run/$prefix.dqv.inc"
  for k in 0 1; do
    local line=$([ "$k" = 0 ] && echo a || echo b)
    "$bin/tisdq-stim" burst --seed "$victim_seed" --skip "${aggressor_skips[$k]}" "${timing[@]}" --idle 0 \
      --name "vs$line" --plus "d${line}0" --minus 0 --enable-name "voe$line" --enable-plus "oed$line" --enable-minus 0 \
      > "$run/$prefix.dq$line.inc"
  done
  printf '.include "%s"\n' "$prefix.dqs.inc" "$prefix.dqv.inc" "$prefix.dqa.inc" "$prefix.dqb.inc"
}

# en and cont of each read on the controller grid
# en falls on the grid after the read's tail, once the gate has closed itself by count. cont extends
# the count while it is high and drops three periods before the read's last burst, so that the gate's
# last look at it, one controller cycle or half a burst before that burst, finds it low either way.
enable_sources() {
  local t_en=$1 r t_rise t_fall t_read t_last en_points="0 0" cont_points="0 0" cycles
  cycles=$(( (read_periods + 7 + 7) / 8 ))
  for ((r = 0; r < reads; r++)); do
    t_rise=$(calc "$t_en + $r * $read_period")
    t_fall=$(calc "$t_rise + $cycles * $GRID")
    en_points="$en_points $t_rise 0 $(calc "$t_rise + 20e-12") {vdd} $t_fall {vdd} $(calc "$t_fall + 20e-12") 0"
    if (( bursts_per_read > 1 )); then
      t_read=$(calc "$start + $r * $read_period")
      t_last=$(calc "$t_read + (8 + 16 * ($bursts_per_read - 1) - 3) * $T")
      cont_points="$cont_points $t_read 0 $(calc "$t_read + 20e-12") {vdd} $t_last {vdd} $(calc "$t_last + 20e-12") 0"
    fi
  done
  echo "ven en 0 PWL($en_points)"
  echo "vcont cont 0 PWL($cont_points)"
}

# DC levels at the victim's far pad, for Vref, and the bias rails
# The levels are printed with ten digits whatever the run folder's .spiceinit sets. With seven, the
# gate-only deck found no operating point at ff from them.
say "DC levels for Vref"
{
  deck_head
  slice_supplies
  printf '%s\n' "vsv dv0 0 0" "vsa da0 0 0" "vsb db0 0 0" "voed oedq 0 {vdd}"
  slice_dram_dq
  slice_channel_dq "$route" "$termination"
  cat <<EOF2
.control
set numdgt=10
op
print v(fv)
print v(nbias)
print v(pbias)
print v(iref)
alter vsv = $vdd
op
print v(fv)
.endc
.end
EOF2
} > "$run/dc.sp"
spice dc.sp
read -r vlow vhigh < <(awk '/^v\(fv\) = / { printf "%s ", $3 } END { print "" }' "$run/dc.log")
[ -n "${vhigh:-}" ] || fail "no DC levels in dc.log"
vref=$(calc "($vlow + $vhigh) / 2")
say "DC levels $vlow V and $vhigh V, Vref $vref V"

# bias rails from the same operating point, as start levels
vnbias=$(awk '/^v\(nbias\) = / { print $3; exit }' "$run/dc.log")
vpbias=$(awk '/^v\(pbias\) = / { print $3; exit }' "$run/dc.log")
viref=$(awk '/^v\(iref\) = / { print $3; exit }' "$run/dc.log")
[ -n "$vnbias" ] && [ -n "$vpbias" ] && [ -n "$viref" ] || fail "no bias levels in dc.log"
bias_guess=".nodeset v(iref)=$viref v(nbias)=$vnbias v(xbias.pd)=$vpbias v(pbias)=$vpbias"

# strobe path alone, gate held open, duty corrector and delay line stepped
# Windows of six periods: (dcc 64, dly 256), (dcc 80, dly 256), (dcc 64, dly 320), (dcc 40, dly 256),
# (dcc 96, dly 256). The dcc windows make the table that the duty loop runs on. Each window is
# measured over its last three periods, after three for the codes to settle.
say "strobe calibration"

# start the strobe two periods in, since this deck has no en grid to meet
strobe_start=$(calc "2 * $T")
strobe_edge=$(calc "$strobe_start + 4 * $T")
w0=$(calc "$strobe_edge + 6 * $T")
w1=$(calc "$w0 + 6 * $T")
w2=$(calc "$w1 + 6 * $T")
w3=$(calc "$w2 + 6 * $T")
w4=$(calc "$w3 + 6 * $T")
w5=$(calc "$w4 + 6 * $T")
{
  deck_head
  "$bin/tisdq-stim" dqs --period "$T" --rise 20p --delay "$strobe_start" --static 4 --toggle 4 --data 40 --post 4 \
    --tail 2 --true-name vst --true-plus st0 --true-minus 0 --complement-name vsc --complement-plus sc0 \
    --complement-minus 0 --enable-name voes --enable-plus oedqs --enable-minus 0
  echo "ven en 0 PWL(0 0 $(calc "$strobe_start + $T") 0 $(calc "$strobe_start + $T + 20e-12") {vdd})"
  slice_supplies
  slice_dram_dqs
  slice_channel_dqs "$route" "$termination"
  slice_strobe_path
  echo "vcont cont 0 {vdd}"
  code_sources gf 5 0
  stepped_sources dd 7 "0 64 $w1 80 $w2 64 $w3 40 $w4 96"
  stepped_sources df 6 "0 0 $w1 0 $w2 0 $w3 0 $w4 0"
  stepped_sources dc 3 "0 4 $w1 4 $w2 5 $w3 4 $w4 4"
  code_sources dk 6 32
  slice_clock_loads
  transient "$w5" "" "wrdata strobe.txt v(dt) v(dqs) v(ck) v(ckb)"
} > "$run/strobe.sp"
spice strobe.sp
# measure one code window at the CK pin: CK edges from three periods after the change to the window's
# end, and the DQS edges that launched them, one strobe path earlier
strobe_window() {
  local from=$1 to=$2 prefix=$3 path=$4
  "$bin/tisdq-meas" delay "$run/strobe.txt" "v(dt)" "v(ck)" --level "$half" --edge rise --min-delay "$(calc "$path - 0.5 * $T")" \
    --from "$(calc "$from + 3 * $T - $path")" --to "$(calc "$to - $path")" --prefix "${prefix}strobe_"
  "$bin/tisdq-meas" duty2 "$run/strobe.txt" "v(ck)" "v(ckb)" --level "$half" \
    --from "$(calc "$from + 3 * $T")" --to "$to" --prefix "$prefix"
}
{
  "$bin/tisdq-meas" delay "$run/strobe.txt" "v(dt)" "v(dqs)" --level "$half" --edge rise \
    --from "$(calc "$strobe_edge - 0.5 * $T")" --to "$(calc "$strobe_edge + 0.5 * $T")" --prefix gate_
  "$bin/tisdq-meas" delay "$run/strobe.txt" "v(dt)" "v(ck)" --level "$half" --edge rise \
    --from "$(calc "$strobe_edge - 0.5 * $T")" --to "$(calc "$strobe_edge + 0.5 * $T")" --prefix first_
} > "$run/strobe.fig" || fail "strobe calibration measurements failed"
path=$(calc "$(figure first_delay_ps "$run/strobe.fig") * 1e-12")
for window in "w0 $w0 $w1" "w1 $w1 $w2" "w2 $w2 $w3" "w3 $w3 $w4" "w4 $w4 $w5"; do
  read -r name from to <<< "$window"
  strobe_window "$from" "$to" "${name}_" "$path" >> "$run/strobe.fig" || fail "strobe calibration measurements failed"
done
cat "$run/strobe.fig" >&2

# data path alone, one BL32 burst with both aggressors
# The run ends 2 ns after the last data bit, the longest data path delay that the centre search tries.
say "data calibration"
{
  deck_head
  stimulus dqcal 1 16
  slice_supplies
  slice_dram_dq
  slice_channel_dq "$route" "$termination"
  slice_receivers "$vref" 0
  for net in outp outn; do
    echo "Nk${net} 0 $net 0 0 nmos_lvt l=20n nfin=16"
  done
  transient "$(calc "$first_data + 28 * $T")" "" "wrdata dqcal.txt v(outp) v(outn)"
} > "$run/dqcal.sp"
spice dqcal.sp
"$bin/tisdq-meas" centre "$run/dqcal.txt" "v(outp)" "v(outn)" --ui "$UI" --sent "$run/dqcal.sent" \
  --data-start "$first_data" > "$run/dqcal.fig" || fail "data calibration measurements failed"
cat "$run/dqcal.fig" >&2

# duty corrector code from the duty loop, on the CK duty table of the strobe run and the
# thresholds of the lane's detector
say "duty detector thresholds"
detector_thresholds "$wires" "nom:0"
for window in "w3 40" "w0 64" "w1 80" "w4 96"; do
  read -r name code <<< "$window"
  echo "$code $(figure "${name}_ck_duty_pct" "$run/strobe.fig") $(figure "${name}_duty_pct" "$run/strobe.fig")"
done > "$run/dcc.table"
"$bin/tisdq-dutyloop" loop --table "$run/dcc.table" --threshold0 "$(figure duty_chop0_pct "$run/detector_nom.fig")" \
  --threshold1 "$(figure duty_chop1_pct "$run/detector_nom.fig")" --trace "$run/dcc.trace" > "$run/dcc.fig" \
  || fail "the duty loop ended at a code limit (see $run/dcc.trace)"
dcc_code=$(figure code "$run/dcc.fig")
duty0=$(figure w0_ck_duty_pct "$run/strobe.fig")
say "CK duty $duty0 % at code 64, dcc code $dcc_code from the duty loop, CK duty $(figure duty_pct "$run/dcc.fig") % there"

# delay line code: CK rise onto the eye centre, after the duty step has moved the rise
strobe0=$(figure w0_strobe_delay_ps "$run/strobe.fig")
strobe2=$(figure w2_strobe_delay_ps "$run/strobe.fig")
dly_code=$("$bin/tisdq-meas" centre-code --clock "$(calc "$first_data + $strobe0 * 1e-12")" \
  --centre "$(calc "$first_data + $(figure delay_ps "$run/dqcal.fig") * 1e-12 + 0.5 * $UI")" --ui "$UI" \
  --reference 256 --other-code 320 --other-clock "$(calc "$first_data + $strobe2 * 1e-12")" \
  --duty-from "$duty0" --duty-to "$(figure duty_pct "$run/dcc.fig")" --period "$T" | awk '$1 == "code" { print $3 }')
[ -n "$dly_code" ] || fail "no dly code"
say "dly code $dly_code"

# gate fine delay at codes 0 and 31, gate alone with its strobe held low
say "gate fine delay"
{
  cat <<EOF2
* gate fine delay, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param wires=$wires
.option abstol=1e-10 gmin=1e-10 method=gear
$bias_guess
vsup vdd 0 {vdd}
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd 0 bias
vlow s0 0 {vdd}
Nsn dqs s0 0 0 nmos_lvt l=20n nfin=4
Nsp dqs s0 vdd vdd pmos_lvt l=20n nfin=6
* en stays low 0.5 ns between the openings, as a step precharge needs for the largest capacitor
ven en 0 PWL(0 0 0.2n 0 0.22n {vdd} 1.0n {vdd} 1.02n 0 1.5n 0 1.52n {vdd})
vf f 0 PWL(0 0 1.2n 0 1.22n {vdd})
vcont cont 0 0
vbl32 bl32 0 {vdd}
xgate dqs en cont f f f f f bl32 gout run nbias vdd 0 gate
Cwgout gout 0 {0.15f*cspread*wires}
Cwrun run 0 {0.15f*cspread*wires}
Nl1n l1 gout 0 0 nmos_lvt l=20n nfin=4
Nl1p l1 gout vdd vdd pmos_lvt l=20n nfin=4
Nl2n l2 run 0 0 nmos_lvt l=20n nfin=7
Nl2p l2 run vdd vdd pmos_lvt l=20n nfin=17
Nl3n l3 run 0 0 nmos_lvt l=20n nfin=7
Nl3p l3 run vdd vdd pmos_lvt l=20n nfin=17
EOF2
  transient 4.6e-9 "" "wrdata gate.txt v(en) v(run)"
} > "$run/gate.sp"
spice gate.sp
printf '0 0.1n 1.0n\n31 1.4n 4.5n\n' > "$run/gate.windows"
"$bin/tisdq-meas" steps "$run/gate.txt" "v(en)" "v(run)" --level "$half" --edge rise \
  --window-list "$run/gate.windows" --table "$run/gate.table" > "$run/gate.fig" || fail "gate delay measurement failed"

# en on the controller grid, fine code to the middle of the static preamble at the gate
# The search counts the grid from 0, so it is given the target less the grid's start.
"$bin/tisdq-meas" gate-code --table "$run/gate.table" \
  --target "$(calc "$start + 2 * $T + $(figure gate_delay_ps "$run/strobe.fig") * 1e-12 - $grid_start")" --grid "$GRID" \
  > "$run/gatecode.fig" || fail "no gate code"
gate_code=$(figure code "$run/gatecode.fig")
t_en=$(calc "$(figure enable_s "$run/gatecode.fig") + $grid_start")
awk -v t="$t_en" -v g="$grid_start" 'BEGIN { exit !(t >= 0.999 * g) }' || fail "en would rise before the grid's start ($t_en s)"
say "en at $t_en s, gate code $gate_code"

# the lane: every read compared, one ngspice
say "lane run: $reads reads of $bursts_per_read seamless BL32 bursts, $(calc "$stop * 1e9") ns"
bias_guess=".nodeset v(xs.iref)=$viref v(xs.nbias)=$vnbias v(xs.xbias.pd)=$vpbias v(xs.pbias)=$vpbias
.nodeset v(irefa)=$viref v(nbias_a)=$vnbias v(xbiasa.pd)=$vpbias v(pbias_a)=$vpbias"
{
  deck_head
  stimulus lane "$reads" "$data_periods"
  enable_sources "$t_en"
  slice_power
  slice_dram
  slice_far_ends "$route" "$termination" "$vref"
  slice_top "$termination" "$gate_code" "$dcc_code" "$dly_code" 32 32 32 "$grid_start"
  transient "$stop" "" "let vdiff = v(xs.outp) - v(xs.outn)" "let pterm = -v(fv) * i(vtret)" \
    "wrdata lane.txt vdiff pterm v(dv) v(dt) v(xs.dqs) v(xs.ck) v(xs.ckb) v(xs.outp) v(xs.outn) v(xs.run) v(en) v(cont) v(detclk) v(up) v(qe0) v(qe1) v(qe2) v(qe3) v(wclke) v(qo0) v(qo1) v(qo2) v(qo3) v(wclko) i(vsup) i(vsupq)"
} > "$run/lane.sp"
cpu_calibration=$(cpu_seconds)
spice lane.sp
echo "cpu_calibration_s = $cpu_calibration"
echo "cpu_lane_deck_s = $(calc "$(cpu_seconds) - $cpu_calibration")"

# frame each sampler's clock against the eye of its own run
txt=$run/lane.txt
for clock in ck ckb; do
  "$bin/tisdq-meas" frame "$txt" "v(xs.outp)" "v(xs.outn)" "v(xs.$clock)" --ui "$UI" --level "$half" \
    --sent "$run/lane.sent" --data-start "$first_data" --burst-period "$read_period" \
    --clock-from "$(calc "$first_edge - 0.5 * $T")" --prefix "${clock}_" >> "$run/lane.fig" \
    || fail "framing at $clock failed"
done
cat "$run/lane.prbs.fig" >> "$run/lane.fig"
echo "first_data_s = $first_data" >> "$run/lane.fig"
"$bin/tisdq-meas" duty2 "$txt" "v(xs.ck)" "v(xs.ckb)" --level "$half" \
  --from "$(calc "$first_data + 1e-9")" --to "$(calc "$first_data + ($data_periods - 2) * $T")" >> "$run/lane.fig" \
  || fail "duty measurement failed"
ck_bit=$(figure ck_bit "$run/lane.fig")
ckb_bit=$(figure ckb_bit "$run/lane.fig")
say "the first CK rise takes DQ bit $ck_bit and the first CKB rise bit $ckb_bit, counted from data bit 0"

# compare every bit the demuxes gave the logic
{
  "$bin/tisdq-meas" bits "$txt" --clock "v(wclke)" --data "v(qe0),v(qe1),v(qe2),v(qe3)" --level "$half" \
    --sent "$run/lane.sent" --bursts --first-bit $((ck_bit - 2 * nibble_lead)) --every 2 --prefix even_
  "$bin/tisdq-meas" bits "$txt" --clock "v(wclko)" --data "v(qo0),v(qo1),v(qo2),v(qo3)" --level "$half" \
    --sent "$run/lane.sent" --bursts --first-bit $((ckb_bit - 2 * nibble_lead)) --every 2 --prefix odd_
} >> "$run/lane.fig" || fail "bit compare failed"

# energy while streaming, termination and driver power, over the first read's data
window=(--from "$(calc "$first_data + 2 * $T")" --to "$(calc "$first_data + ($data_periods - 2) * $T")")
{
  "$bin/tisdq-meas" energy "$txt" "i(vsup)" --vdd "$vdd" "${window[@]}" --prefix ip_
  "$bin/tisdq-meas" energy "$txt" "i(vsupq)" --vdd "$vdd" "${window[@]}" --prefix drv_
  "$bin/tisdq-meas" energy "$txt" pterm --vdd 1 "${window[@]}" --prefix term_
} >> "$run/lane.fig" || fail "energy measurement failed"
cat "$run/lane.fig" >&2

# figures
errors=$(( $(figure even_errors "$run/lane.fig") + $(figure odd_errors "$run/lane.fig") ))
bits=$(( $(figure even_bits "$run/lane.fig") + $(figure odd_bits "$run/lane.fig") ))
ip_mw=$(figure ip_power_mw "$run/lane.fig")
echo "sch_errors = $errors"
echo "sch_bits = $bits"
echo "sch_eye_height_mv = $(figure ck_height_mv "$run/lane.fig")"
echo "sch_eye_width_ui = $(figure ck_width_ui "$run/lane.fig")"
echo "sch_eye_height_ck_mv = $(figure ck_phase_height_mv "$run/lane.fig")"
echo "sch_eye_width_ck_ui = $(figure ck_phase_width_ui "$run/lane.fig")"
echo "sch_eye_height_ckb_mv = $(figure ckb_phase_height_mv "$run/lane.fig")"
echo "sch_eye_width_ckb_ui = $(figure ckb_phase_width_ui "$run/lane.fig")"
echo "sch_energy_pj_per_bit = $(calc "$ip_mw * 1e-3 / 12e9 * 1e12")"
echo "sch_ip_power_mw = $ip_mw"
echo "sch_term_power_mw = $(figure term_power_mw "$run/lane.fig")"
echo "sch_driver_power_mw = $(figure drv_power_mw "$run/lane.fig")"
echo "sch_duty_pct = $(figure duty_pct "$run/lane.fig")"
echo "ck_offset_worst_ui = $(figure ck_offset_worst_ui "$run/lane.fig")"
echo "ckb_offset_worst_ui = $(figure ckb_offset_worst_ui "$run/lane.fig")"
echo "prbs_positions = $(figure prbs_positions "$run/lane.fig")"
echo "prbs_least_sends = $(figure prbs_least_sends "$run/lane.fig")"
echo "aggressor_a_offset_bits = ${aggressor_skips[0]}"
echo "aggressor_b_offset_bits = ${aggressor_skips[1]}"
echo "code_gate = $gate_code"
echo "code_dcc = $dcc_code"
echo "code_dly = $dly_code"

# link model on the lane's own bits, against the transistor eye
source benches/lib/lane_model.sh
lane_model "$route" "$run" lane "$run/lane.fig" "$first_data" "$read_period" "$stop"
echo "cpu_s = $(cpu_seconds)"
