#!/bin/bash
# Lane bench: PRBS7 through driver, pads, channel and the transistor slice
set -euo pipefail
source benches/lib/common.sh
source benches/lib/slice.sh
source benches/lib/detector.sh

route=long
wires=1
bursts=8
parts=4
while [ $# -gt 0 ]; do
  case $1 in
    --route) route=$2; shift 2 ;;
    --wires) wires=$2; shift 2 ;;
    --bursts) bursts=$2; shift 2 ;;
    --parts) parts=$2; shift 2 ;;
    *) fail "unknown option $1" ;;
  esac
done
case $route in
  long) termination='{vdd}' ;;
  short) termination=0 ;;
  *) fail "unknown route $route" ;;
esac

# burst timing: BL32 bursts of 30 strobe periods and 18 of high impedance, six controller cycles
# The gap lets the last nibble leave the demux before en falls, and en stays low for one controller cycle.
gap_periods=18
burst_periods=$((4 + 4 + 16 + 4 + 2))
period=$(calc "($burst_periods + $gap_periods) * $T")
start=$(calc "4 * $T")
first_edge=$(calc "$start + 4 * $T")
first_data=$(calc "$start + 8 * $T")

# deck header shared by every run of this bench
deck_head() {
  cat <<EOF
* tisdq lane, $route channel, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
$(channel_files "$route")
.param wires=$wires
.option klu gmin=1e-10 method=gear
${bias_guess:-}
EOF
}

# transient, end check and the probes written for the C++ measurements
transient() {
  local stop=$1 file=$2; shift 2
  cat <<EOF
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p $stop 0 1p
let last = time[length(time)-1]
echo tran-end \$&last $stop
EOF
  printf '%s\n' "$@" .endc .end
}

# stimulus sources for n bursts: strobe, victim and both aggressors on their own PRBS7 seeds
stimulus() {
  local n=$1 prefix=$2 duty=${3:-50} seed_v=${4:-37} seed_a=${5:-91} seed_b=${6:-113}
  local timing=(--period "$T" --rise 20p --delay "$start" --static 4 --toggle 4 --data 16 --post 4 --tail 2
                --bursts "$n" --gap "$(calc "$gap_periods * $T")")
  "$bin/tisdq-stim" dqs "${timing[@]}" --duty "$duty" --true-name vst --true-plus st0 --true-minus 0 \
    --complement-name vsc --complement-plus sc0 --complement-minus 0 \
    --enable-name voes --enable-plus oedqs --enable-minus 0 > "$run/$prefix.dqs.inc"
  "$bin/tisdq-stim" burst --seed "$seed_v" "${timing[@]}" --idle 0 --name vsv --plus dv0 --minus 0 \
    --enable-name voed --enable-plus oedq --enable-minus 0 --sent "$run/$prefix.sent" > "$run/$prefix.dqv.inc"
  "$bin/tisdq-stim" burst --seed "$seed_a" "${timing[@]}" --idle 0 --name vsa --plus da0 --minus 0 \
    --enable-name voea --enable-plus oeda --enable-minus 0 > "$run/$prefix.dqa.inc"
  "$bin/tisdq-stim" burst --seed "$seed_b" "${timing[@]}" --idle 0 --name vsb --plus db0 --minus 0 \
    --enable-name voeb --enable-plus oedb --enable-minus 0 > "$run/$prefix.dqb.inc"
  printf '.include "%s"\n' "$prefix.dqs.inc" "$prefix.dqv.inc" "$prefix.dqa.inc" "$prefix.dqb.inc"
}

# gate enable: up before each burst on the controller grid, down after the burst's last nibble
enable_source() {
  local n=$1 t_first=$2 k t_rise t_fall points="0 0"
  for ((k = 0; k < n; k++)); do
    t_rise=$(calc "$t_first + $k * $period")
    t_fall=$(calc "$t_rise + ($burst_periods + 8) * $T")
    points="$points $t_rise 0 $(calc "$t_rise + 20e-12") {vdd} $t_fall {vdd} $(calc "$t_fall + 20e-12") 0"
  done
  echo "ven en 0 PWL($points)"
}

# DC levels at the victim's far pad, for Vref
say "DC levels for Vref"
{
  deck_head
  slice_supplies
  printf '%s\n' "vsv dv0 0 0" "vsa da0 0 0" "vsb db0 0 0" "voed oedq 0 {vdd}"
  slice_dram_dq
  slice_channel_dq "$route" "$termination"
  cat <<EOF
.control
op
print v(fv)
print v(nbias)
print v(pbias)
alter vsv = $vdd
op
print v(fv)
.endc
.end
EOF
} > "$run/dc.sp"
spice dc.sp
read -r vlow vhigh < <(awk '/^v\(fv\) = / { printf "%s ", $3 } END { print "" }' "$run/dc.log")
[ -n "${vhigh:-}" ] || fail "no DC levels in dc.log"
vref=$(calc "($vlow + $vhigh) / 2")
say "DC levels $vlow V and $vhigh V, Vref $vref V"

# bias rails from the same operating point, as a starting guess for the slice
# The slice's operating point does not converge from ngspice's own guess, because of its latches and bias loops.
vnbias=$(awk '/^v\(nbias\) = / { print $3; exit }' "$run/dc.log")
vpbias=$(awk '/^v\(pbias\) = / { print $3; exit }' "$run/dc.log")
[ -n "$vnbias" ] && [ -n "$vpbias" ] || fail "no bias levels in dc.log"
bias_guess=".nodeset v(iref)=$vnbias v(nbias)=$vnbias v(xbias.pd)=$vpbias v(pbias)=$vpbias"


# strobe path alone, gate held open, duty corrector and delay line stepped
# Windows of eight periods: (dcc 64, dly 256), (dcc 80, dly 256), (dcc 64, dly 320), (dcc 40, dly 256),
# (dcc 96, dly 256). The dcc windows make the table that the duty loop runs on.
say "strobe calibration"
w0=$(calc "$first_edge + 6 * $T")
w1=$(calc "$w0 + 8 * $T")
w2=$(calc "$w1 + 8 * $T")
w3=$(calc "$w2 + 8 * $T")
w4=$(calc "$w3 + 8 * $T")
w5=$(calc "$w4 + 8 * $T")
{
  deck_head
  "$bin/tisdq-stim" dqs --period "$T" --rise 20p --delay "$start" --static 4 --toggle 4 --data 40 --post 4 --tail 2 \
    --true-name vst --true-plus st0 --true-minus 0 --complement-name vsc --complement-plus sc0 --complement-minus 0 \
    --enable-name voes --enable-plus oedqs --enable-minus 0
  echo "ven en 0 PWL(0 0 $(calc "$start + $T") 0 $(calc "$start + $T + 20e-12") {vdd})"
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
  echo "vop outp 0 0.45"
  echo "von outn 0 0.40"
  slice_samplers 32 32
  transient "$w5" strobe.txt "wrdata strobe.txt v(dt) v(dqs) v(ck) v(ckb)"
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
    --from "$(calc "$first_edge - 0.5 * $T")" --to "$(calc "$first_edge + 0.5 * $T")" --prefix gate_
  "$bin/tisdq-meas" delay "$run/strobe.txt" "v(dt)" "v(ck)" --level "$half" --edge rise \
    --from "$(calc "$first_edge - 0.5 * $T")" --to "$(calc "$first_edge + 0.5 * $T")" --prefix first_
} > "$run/strobe.fig" || fail "strobe calibration measurements failed"
path=$(calc "$(figure first_delay_ps "$run/strobe.fig") * 1e-12")
for window in "w0 $w0 $w1" "w1 $w1 $w2" "w2 $w2 $w3" "w3 $w3 $w4" "w4 $w4 $w5"; do
  read -r name from to <<< "$window"
  strobe_window "$from" "$to" "${name}_" "$path" >> "$run/strobe.fig" || fail "strobe calibration measurements failed"
done
cat "$run/strobe.fig" >&2

# data path alone, one burst with both aggressors
say "data calibration"
{
  deck_head
  stimulus 1 dqcal
  slice_supplies
  slice_dram_dq
  slice_channel_dq "$route" "$termination"
  slice_receivers "$vref" 0
  for net in outp outn; do
    echo "Nk${net} 0 $net 0 0 nmos_lvt l=20n nfin=16"
  done
  transient "$(calc "$start + $period")" dqcal.txt "let vdiff = v(outp) - v(outn)" "wrdata dqcal.txt vdiff v(dv) v(outp) v(outn)"
} > "$run/dqcal.sp"
spice dqcal.sp
data1=$(calc "$first_data + 16 * $T")
{
  "$bin/tisdq-meas" delay "$run/dqcal.txt" "v(dv)" vdiff --level "$half" --level-b 0 --edge both \
    --min-delay 300p --from "$first_data" --to "$(calc "$data1 - 1e-9")" --prefix data_
  "$bin/tisdq-meas" eye "$run/dqcal.txt" "v(outp)" "v(outn)" --ui "$UI" \
    --from "$(calc "$first_data + 0.5e-9")" --to "$(calc "$data1 + 0.5e-9")"
} > "$run/dqcal.fig" || fail "data calibration measurements failed"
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

# delay line code: CK rise to the eye centre, after the duty step has moved the rise
strobe0=$(figure w0_strobe_delay_ps "$run/strobe.fig")
strobe2=$(figure w2_strobe_delay_ps "$run/strobe.fig")
dly_slope=$(calc "($strobe2 - $strobe0) / 64")
awk -v s="$dly_slope" 'BEGIN { exit !(s > 0.05) }' || fail "dly moves the strobe by $dly_slope ps a code"
error=$(awk -v t="$(calc "$first_edge + $strobe0 * 1e-12")" -v o="$(calc "$first_data + 0.5e-9")" -v ui="$UI" \
  -v p="$(figure eye_phase_ui "$run/dqcal.fig")" \
  'BEGIN { e = (t - o) / ui - p + 0.5; e = e - int(e); if (e < 0) e += 1; printf "%.6g", e - 0.5 }')
shift_ps=$(calc "-($error) * $UI * 1e12 + ($(figure duty_pct "$run/dcc.fig") - ($duty0)) / 100 * $T * 1e12 / 2")
dly_code=$(awk -v s="$shift_ps" -v k="$dly_slope" 'BEGIN { c = 256 + s / k; c = int(c + (c < 0 ? -0.5 : 0.5)); print (c < 0 ? 0 : (c > 511 ? 511 : c)) }')
say "CK $error UI after the eye centre, dly $dly_slope ps a code, dly code $dly_code"

# gate fine delay at codes 0 and 31, gate alone with its strobe held low
say "gate fine delay"
{
  cat <<EOF
* gate fine delay, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param wires=$wires
vsup vdd 0 {vdd}
vlow s0 0 {vdd}
Nsn dqs s0 0 0 nmos_lvt l=20n nfin=4
Nsp dqs s0 vdd vdd pmos_lvt l=20n nfin=6
ven en 0 PWL(0 0 1.2n 0 1.22n {vdd} 3.2n {vdd} 3.22n 0 3.6n 0 3.62n {vdd} 5.6n {vdd} 5.62n 0)
vf f 0 PWL(0 0 3.4n 0 3.42n {vdd})
vcont cont 0 0
vbl32 bl32 0 {vdd}
xgate dqs en cont f f f f f bl32 gout run vdd 0 gate
Nl1n l1 gout 0 0 nmos_lvt l=20n nfin=4
Nl1p l1 gout vdd vdd pmos_lvt l=20n nfin=4
Nl2n l2 run 0 0 nmos_lvt l=20n nfin=4
Nl2p l2 run vdd vdd pmos_lvt l=20n nfin=4
EOF
  transient 5.8e-9 gate.txt "wrdata gate.txt v(en) v(run)"
} > "$run/gate.sp"
spice gate.sp
printf '0 1.1n 3.3n\n31 3.5n 5.7n\n' > "$run/gate.windows"
"$bin/tisdq-meas" steps "$run/gate.txt" "v(en)" "v(run)" --level "$half" --edge rise \
  --window-list "$run/gate.windows" --table "$run/gate.table" > "$run/gate.fig" || fail "gate delay measurement failed"
read -r gate_d0 gate_d31 < <(awk '$1 == 0 { a = $2 } $1 == 31 { b = $2 } END { print a, b }' "$run/gate.table")
[ -n "${gate_d31:-}" ] || fail "no gate delay table"
say "gate fine delay $gate_d0 ps at code 0, $gate_d31 ps at code 31"

# en on the controller grid, fine code to the middle of the static preamble at the gate
gate_path=$(figure gate_delay_ps "$run/strobe.fig")
target=$(calc "$start + 2 * $T + $gate_path * 1e-12")
t_en=$(calc "int(($target - $gate_d0 * 1e-12) / $GRID) * $GRID")
gate_code=$(awk -v r="$(calc "($target - $t_en) * 1e12")" -v a="$gate_d0" -v b="$gate_d31" \
  'BEGIN { c = (r - a) / (b - a) * 31; c = int(c + 0.5); print (c < 0 ? 0 : (c > 31 ? 31 : c)) }')
say "en at $t_en s, gate code $gate_code"

# lane with the codes found, every burst compared
# The bursts run as independent parts, one ngspice each, side by side: a lane costs tens of CPU seconds
# a simulated nanosecond, and the parts keep the bench's wall time to that of two bursts.
(( bursts % parts == 0 )) || fail "$bursts bursts do not split into $parts parts"
per_part=$((bursts / parts))
stop=$(calc "$start + $per_part * $period")
lane_part() {
  local k=$1
  {
    deck_head
    stimulus "$per_part" "lane$k" 50 "$((37 + 19 * k))" "$((91 + 7 * k))" "$((113 - 11 * k))"
    enable_source "$per_part" "$t_en"
    slice_supplies
    slice_dram
    slice_channel "$route" "$termination"
    slice_receivers "$vref" 0
    slice_strobe "$gate_code" "$dcc_code" "$dly_code" 32 0
    slice_samplers 32 32
    transient "$stop" "lane$k.txt" "let vdiff = v(outp) - v(outn)" "let pterm = -v(fv) * i(vtsv)" \
      "wrdata lane$k.txt vdiff pterm v(dv) v(dt) v(dqs) v(ck) v(ckb) v(outp) v(outn) v(run) v(qe0) v(qe1) v(qe2) v(qe3) v(wclke) v(qo0) v(qo1) v(qo2) v(qo3) v(wclko) i(vsup) i(vsupq)"
  } > "$run/lane$k.sp"
  spice "lane$k.sp"
}
say "lane run, $bursts bursts in $parts parts"
pids=()
for ((k = 0; k < parts; k++)); do
  lane_part "$k" & pids+=($!)
done
for pid in "${pids[@]}"; do
  wait "$pid" || fail "a lane part failed"
done

# compare each part's bursts by position, framed by its CK rises against its own eye
parity_file() { if (( $2 % 2 == 0 )); then echo "$run/sent$1.even"; else echo "$run/sent$1.odd"; fi; }
slip_for() { echo $(( ($1 - ($1 % 2 + 2) % 2) / 2 - 8 )); }
errors=0 bits=0 height="" width="" offset_worst=0
for ((k = 0; k < parts; k++)); do
  txt=$run/lane$k.txt
  {
    "$bin/tisdq-meas" frame "$txt" "v(outp)" "v(outn)" "v(ck)" --ui "$UI" --level "$half" --sent "$run/lane$k.sent" \
      --data-start "$first_data" --burst-period "$period" --clock-from "$(calc "$first_edge - 0.5 * $T")" --prefix frame_
    "$bin/tisdq-meas" duty2 "$txt" "v(ck)" "v(ckb)" --level "$half" \
      --from "$(calc "$first_data + 1e-9")" --to "$(calc "$first_data + 16 * $T")"
    "$bin/tisdq-meas" eye "$txt" "v(outp)" "v(outn)" --ui "$UI" --from "$(calc "$first_data + 0.5e-9")" \
      --to "$(calc "$first_data + ($per_part - 1) * $period + 16 * $T + 0.5e-9")" --out "$run/eye$k.dat"
  } > "$run/lane$k.fig" || fail "lane part $k measurements failed"
  lead=$(( $(figure frame_bit "$run/lane$k.fig") + 8 ))
  offset=$(figure frame_offset_worst_ui "$run/lane$k.fig")
  offset_worst=$(awk -v a="$offset_worst" -v b="$offset" 'BEGIN { print ((b < 0 ? -b : b) > (a < 0 ? -a : a) ? b : a) }')
  awk -v e="$run/sent$k.even" -v o="$run/sent$k.odd" '{ a = ""; b = ""; for (i = 1; i <= length($0); i++) { if (i % 2) a = a substr($0, i, 1); else b = b substr($0, i, 1) } print a > e; print b > o }' "$run/lane$k.sent"
  say "part $k: the first CK edge takes DQ bit $lead, counted from eight bits before the data; CK rises sit up to $offset UI from the eye centres"
  {
    "$bin/tisdq-meas" bits "$txt" --clock "v(wclke)" --data "v(qe0),v(qe1),v(qe2),v(qe3)" --level "$half" \
      --sent "$(parity_file "$k" "$lead")" --slip "$(slip_for "$lead")" --bursts --prefix even_
    "$bin/tisdq-meas" bits "$txt" --clock "v(wclko)" --data "v(qo0),v(qo1),v(qo2),v(qo3)" --level "$half" \
      --sent "$(parity_file "$k" $((lead + 1)))" --slip "$(slip_for $((lead + 1)))" --bursts --prefix odd_
  } >> "$run/lane$k.fig" || fail "bit compare of part $k failed"
  cat "$run/lane$k.fig" >&2
  errors=$((errors + $(figure even_errors "$run/lane$k.fig") + $(figure odd_errors "$run/lane$k.fig")))
  bits=$((bits + $(figure even_bits "$run/lane$k.fig") + $(figure odd_bits "$run/lane$k.fig")))
  height=$(awk -v a="${height:-1e9}" -v b="$(figure eye_height_mv "$run/lane$k.fig")" 'BEGIN { print (b < a ? b : a) }')
  width=$(awk -v a="${width:-1e9}" -v b="$(figure eye_width_ui "$run/lane$k.fig")" 'BEGIN { print (b < a ? b : a) }')
done

# energy while streaming, termination and driver power, from the first part's second burst
window=(--from "$(calc "$first_data + $period + 1e-9")" --to "$(calc "$first_data + $period + 1e-9 + 8 * $T")")
(( per_part > 1 )) || window=(--from "$(calc "$first_data + 1e-9")" --to "$(calc "$first_data + 1e-9 + 8 * $T")")
{
  "$bin/tisdq-meas" energy "$run/lane0.txt" "i(vsup)" --vdd "$vdd" "${window[@]}" --prefix ip_
  "$bin/tisdq-meas" energy "$run/lane0.txt" "i(vsupq)" --vdd "$vdd" "${window[@]}" --prefix drv_
  "$bin/tisdq-meas" energy "$run/lane0.txt" pterm --vdd 1 "${window[@]}" --prefix term_
} > "$run/energy.fig" || fail "energy measurement failed"
cat "$run/energy.fig" >&2

# figures
ip_mw=$(figure ip_power_mw "$run/energy.fig")
echo "sch_errors = $errors"
echo "sch_bits = $bits"
echo "sch_eye_height_mv = $height"
echo "sch_eye_width_ui = $width"
echo "sch_energy_pj_per_bit = $(calc "$ip_mw * 1e-3 / 12e9 * 1e12")"
echo "sch_ip_power_mw = $ip_mw"
echo "sch_term_power_mw = $(figure term_power_mw "$run/energy.fig")"
echo "sch_driver_power_mw = $(figure drv_power_mw "$run/energy.fig")"
echo "sch_duty_pct = $(figure duty_pct "$run/lane0.fig")"
echo "code_gate = $gate_code"
echo "code_dcc = $dcc_code"
echo "code_dly = $dly_code"
echo "ck_offset_worst_ui = $offset_worst"
