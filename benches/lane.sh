#!/bin/bash
# Lane bench: PRBS7 through driver, pads, channel and the transistor slice
set -euo pipefail
source benches/lib/common.sh
source benches/lib/slice.sh
source benches/lib/lane_model.sh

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

# first read two periods in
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
  # Times go out with ten digits, because two time points 0.1 fs apart printed alike at seven.
  local vectors
  vectors=$(printf '%s\n' "$@" | grep -oE '[vi]\([^()]+\)' | sort -u | tr '\n' ' ')
  [ -n "$vectors" ] || fail "transient without a vector to write"
  cat <<EOF2
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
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

# DQS arrival at the pads, rxdqs as the load
# The model's reads start at the strobe's crossing at the pads, so en is placed by its lead on that.
say "DQS arrival at the pads"
{
  deck_head
  "$bin/tisdq-stim" dqs --period "$T" --rise 20p --delay "$start" --static 4 --toggle 4 --data 2 --post 1 --tail 1 \
    --true-name vst --true-plus st0 --true-minus 0 --complement-name vsc --complement-plus sc0 --complement-minus 0 \
    --enable-name voes --enable-plus oedqs --enable-minus 0
  slice_supplies
  slice_dram_dqs
  slice_channel_dqs "$route" "$termination"
  cat <<EOF2
xrxs ft fc dqs nbias vdd 0 rxdqs
Ngin dqsb dqs 0 0 nmos_lvt l=20n nfin=2
Ngip dqsb dqs vdd vdd pmos_lvt l=20n nfin=2
Cwdqs dqs 0 {0.15f*cspread*wires}
EOF2
  transient "$(calc "$first_edge + 2 * $T + 0.6e-9")" "" "let dpad = v(ft) - v(fc)" "wrdata arrival.txt v(dt) dpad"
} > "$run/arrival.sp"
spice arrival.sp
"$bin/tisdq-meas" delay "$run/arrival.txt" "v(dt)" dpad --level "$half" --level-b 0 --edge rise \
  --from "$(calc "$first_edge - 0.5 * $T")" --to "$(calc "$first_edge + 0.5 * $T")" --prefix dqs_ > "$run/arrival.fig" \
  || fail "no DQS arrival at the pads"
arrival=$(calc "$(figure dqs_delay_ps "$run/arrival.fig") * 1e-12")
say "the first DQS rise crosses at the pads $(figure dqs_delay_ps "$run/arrival.fig") ps after the DRAM launches it"

# codes from the logic, trained on the link model at this corner
# The model takes the long channel, the receiver and every parameter from block runs of this bench.
[ "$route" = long ] || fail "codes for the $route route need the model's $route mode, which is not built"
make -s model-bench 1>&2 || fail "the model bench does not build"
model=build/logic/tisdq-model-bench
model_blocks_long
measured_parameters "$run/model.par" "$(figure mid_v "$run/levels_long.fig")" \
  "$(calc "($(figure high_v "$run/levels_long.fig") - $(figure low_v "$run/levels_long.fig")) / 2")"
say "training the logic on the model (progress in $run/codes.log)"
"$model" lane "$run/model.settings" "$run/model.par" "$run/codes.txt" "$bursts_per_read" 2> "$run/codes.log" \
  > /dev/null || { tail -5 "$run/codes.log" >&2; fail "no codes from the logic on the model"; }
gate_code=$(figure code_gate "$run/codes.txt")
dcc_code=$(figure code_dcc "$run/codes.txt")
dly_code=$(figure code_dly "$run/codes.txt")
dsk_code=$(figure code_dsk "$run/codes.txt")
trim_even=$(figure code_trim_even "$run/codes.txt")
trim_odd=$(figure code_trim_odd "$run/codes.txt")
ck_bit=$(figure first_ck_bit "$run/codes.txt")
ckb_bit=$(figure first_ckb_bit "$run/codes.txt")
say "codes: gate $gate_code, dcc $dcc_code, dly $dly_code, dsk $dsk_code, trims $trim_even and $trim_odd"
grep "flip codes" "$run/codes.log" | sed "s/^ *[0-9.]* s  /[$SIGNOFF_CORNER] model: /" >&2

# en by its lead on the static preamble at the pads, and the controller grid through it
t_en=$(calc "$start + $arrival - $(figure en_lead_ps "$run/codes.txt") * 1e-12")
awk -v t="$t_en" 'BEGIN { exit !(t >= 20e-12) }' || fail "en would rise before the run starts ($t_en s)"
grid_start=$(awk -v t="$t_en" -v g="$GRID" 'BEGIN { n = int((t - 20e-12) / g); printf "%.6g", t - n * g }')
say "en at $t_en s, controller grid from $grid_start s"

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
  slice_top "$termination" "$gate_code" "$dcc_code" "$dly_code" "$dsk_code" "$trim_even" "$trim_odd" "$grid_start"
  transient "$stop" "" "let vdiff = v(xs.outp) - v(xs.outn)" "let pterm = -v(fv) * i(vtret)" \
    "wrdata lane.txt vdiff pterm v(dv) v(dt) v(xs.dqs) v(xs.ck) v(xs.ckb) v(xs.outp) v(xs.outn) v(xs.run) v(en) v(cont) v(detclk) v(up) v(qe0) v(qe1) v(qe2) v(qe3) v(wclke) v(qo0) v(qo1) v(qo2) v(qo3) v(wclko) i(vsup) i(vsupq)"
} > "$run/lane.sp"
cpu_blocks=$(cpu_seconds)
spice lane.sp
echo "cpu_blocks_s = $cpu_blocks"
echo "cpu_lane_deck_s = $(calc "$(cpu_seconds) - $cpu_blocks")"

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
say "the first CK rise takes DQ bit $(figure ck_bit "$run/lane.fig") and the first CKB rise bit $(figure ckb_bit "$run/lane.fig") on the eye grid; the model puts them on $ck_bit and $ckb_bit"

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
echo "code_dsk = $dsk_code"
echo "code_trim_even = $trim_even"
echo "code_trim_odd = $trim_odd"
echo "mdl_first_ck_bit = $ck_bit"
echo "mdl_first_ckb_bit = $ckb_bit"
echo "sch_first_ck_bit = $(figure ck_bit "$run/lane.fig")"
echo "sch_first_ckb_bit = $(figure ckb_bit "$run/lane.fig")"

# link model on the lane's own bits, against the transistor eye
lane_model "$route" "$run" lane "$run/lane.fig" "$first_data" "$read_period" "$stop"
echo "cpu_s = $(cpu_seconds)"
