#!/bin/bash
# Lane bench: PRBS7 through driver, pads, channel and the transistor slice
set -euo pipefail
source benches/lib/common.sh
source benches/lib/slice.sh

route=long
wires=1
bursts=8
while [ $# -gt 0 ]; do
  case $1 in
    --route) route=$2; shift 2 ;;
    --wires) wires=$2; shift 2 ;;
    --bursts) bursts=$2; shift 2 ;;
    *) fail "unknown option $1" ;;
  esac
done
case $route in
  long) termination='{vdd}' ;;
  short) termination=0 ;;
  *) fail "unknown route $route" ;;
esac

# burst timing: 30 strobe periods of burst and 18 of high impedance, six controller cycles
# The gap lets the last nibble leave the demux before en falls, and en stays low for one controller cycle.
gap_periods=18
burst_periods=$((4 + 4 + 16 + 4 + 2))
period=$(calc "($burst_periods + $gap_periods) * $T")
start=$(calc "2 * $T")
stop_for() { calc "$start + $1 * $period + 2e-9"; }

# deck header shared by every run of this bench
deck_head() {
  cat <<EOF
* tisdq lane, $route channel, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
$(channel_files "$route")
.param wires=$wires
EOF
}

# write the stimulus sources for a run of n bursts
stimulus() {
  local n=$1 prefix=$2
  local timing=(--period "$T" --rise 20p --delay "$start" --static 4 --toggle 4 --data 16 --post 4 --tail 2
                --bursts "$n" --gap "$(calc "$gap_periods * $T")")
  "$bin/tisdq-stim" dqs "${timing[@]}" --true-name vst --true-plus st0 --true-minus 0 \
    --complement-name vsc --complement-plus sc0 --complement-minus 0 \
    --enable-name voes --enable-plus oedqs --enable-minus 0 > "$run/$prefix.dqs.inc"
  "$bin/tisdq-stim" burst --seed "$(seq -s, 1 "$n" | awk -F, '{ for (i = 1; i <= NF; i++) printf "%s%d", (i > 1 ? "," : ""), 10 + 13 * i }')" \
    "${timing[@]}" --idle 0 --name vsv --plus dv0 --minus 0 \
    --enable-name voed --enable-plus oedq --enable-minus 0 --sent "$run/$prefix.sent" > "$run/$prefix.dqv.inc"
  "$bin/tisdq-stim" burst --seed "$(seq -s, 1 "$n" | awk -F, '{ for (i = 1; i <= NF; i++) printf "%s%d", (i > 1 ? "," : ""), 50 + 7 * i }')" \
    "${timing[@]}" --idle 0 --name vsa --plus da0 --minus 0 --enable-name voea --enable-plus oeda --enable-minus 0 > "$run/$prefix.dqa.inc"
  "$bin/tisdq-stim" burst --seed "$(seq -s, 1 "$n" | awk -F, '{ for (i = 1; i <= NF; i++) printf "%s%d", (i > 1 ? "," : ""), 90 + 3 * i }')" \
    "${timing[@]}" --idle 0 --name vsb --plus db0 --minus 0 --enable-name voeb --enable-plus oedb --enable-minus 0 > "$run/$prefix.dqb.inc"
  printf '.include "%s"\n' "$prefix.dqs.inc" "$prefix.dqv.inc" "$prefix.dqa.inc" "$prefix.dqb.inc"
}

# gate enable: up before each burst, down after it, on the controller grid when asked
enable_source() {
  local n=$1 rise_offset=$2 on_grid=$3 k t_rise t_fall points="0 0"
  for ((k = 0; k < n; k++)); do
    t_rise=$(calc "$start + $k * $period + $rise_offset")
    if [ "$on_grid" = 1 ]; then t_rise=$(calc "int($t_rise / $GRID) * $GRID"); fi
    t_fall=$(calc "$start + $k * $period + ($burst_periods + 8) * $T")
    points="$points $t_rise 0 $(calc "$t_rise + 20e-12") {vdd} $t_fall {vdd} $(calc "$t_fall + 20e-12") 0"
  done
  echo "ven en 0 PWL($points)"
}

# probes written for the C++ measurements
probes() {
  local file=$1
  cat <<EOF
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p $STOP 0 1p
let last = time[length(time)-1]
echo tran-end \$&last $STOP
let vdiff = v(outp) - v(outn)
let pterm = -v(fv) * i(vtsv)
wrdata $file vdiff pterm v(dv) v(dt) v(dqs) v(gout) v(ck) v(ckb) v(outp) v(outn) v(run) v(qe0) v(qe1) v(qe2) v(qe3) v(wclke) v(qo0) v(qo1) v(qo2) v(qo3) v(wclko) i(vsup) i(vsupq) i(vtsv) v(fv)
.endc
.end
EOF
}

# one lane run
lane_run() {
  local name=$1 n=$2 gate_code=$3 rise_offset=$4 on_grid=$5 dcc_code=$6 dly_code=$7 dsk_code=$8 trim_even=$9 trim_odd=${10}
  STOP=$(stop_for "$n")
  {
    deck_head
    stimulus "$n" "$name"
    enable_source "$n" "$rise_offset" "$on_grid"
    slice_supplies
    slice_dram
    slice_channel "$route" "$termination"
    slice_receivers "$vref" 0
    slice_strobe "$gate_code" "$dcc_code" "$dly_code" "$dsk_code" 0
    slice_samplers "$trim_even" "$trim_odd"
    probes "$name.txt"
  } > "$run/$name.sp"
  spice "$name.sp"
}

# DC levels at the victim's far pad, for Vref
say "DC levels for Vref"
{
  deck_head
  slice_supplies
  echo "vsv dv0 0 0"
  echo "vsa da0 0 0"
  echo "vsb db0 0 0"
  echo "vst st0 0 0"
  echo "vsc sc0 0 {vdd}"
  echo "voed oedq 0 {vdd}"
  echo "voes oedqs 0 {vdd}"
  slice_dram
  slice_channel "$route" "$termination"
  cat <<EOF
.control
op
print v(fv)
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

# timing and duty of one calibration run
# D_s is the strobe path from the DQS driver input to the CK pin, D_dq the data path from the DQ driver
# input to the sampler input crossing, both from the first toggling-preamble edge or from the data.
measure_cal() {
  local name=$1 out=$run/$1.fig t1 data0 data1
  t1=$(calc "$start + 4 * $T")
  data0=$(calc "$t1 + 4 * $T")
  data1=$(calc "$data0 + 16 * $T")
  {
    "$bin/tisdq-meas" delay "$run/$name.txt" "v(dt)" "v(dqs)" --level "$half" --edge rise \
      --from "$(calc "$t1 - 0.5 * $T")" --to "$(calc "$t1 + 0.5 * $T")" --prefix gate_
    "$bin/tisdq-meas" delay "$run/$name.txt" "v(dt)" "v(ck)" --level "$half" --edge rise \
      --from "$(calc "$t1 - 0.5 * $T")" --to "$(calc "$t1 + 0.5 * $T")" --prefix strobe_
    "$bin/tisdq-meas" delay "$run/$name.txt" "v(dv)" vdiff --level "$half" --level-b 0 --edge both \
      --min-delay 300p --from "$data0" --to "$(calc "$data1 - 2e-9")" --prefix data_
    "$bin/tisdq-meas" duty2 "$run/$name.txt" "v(ck)" "v(ckb)" --level "$half" \
      --from "$(calc "$data0 + 1e-9")" --to "$(calc "$data1 + 0.5e-9")"
    "$bin/tisdq-meas" eye "$run/$name.txt" "v(outp)" "v(outn)" --ui "$UI" \
      --from "$(calc "$data0 + 0.5e-9")" --to "$(calc "$data1 + 0.5e-9")"
  } > "$out" || fail "measurements of $name failed"
  cat "$out" >&2
}

# centring error: how far the CK rise sits after the eye centre, in UI, within half a UI
centre_error() {
  local name=$1 out=$run/$1.fig t1 data0 tck phase
  t1=$(calc "$start + 4 * $T")
  data0=$(calc "$t1 + 4 * $T")
  tck=$(calc "$t1 + $(figure strobe_delay_ps "$out") * 1e-12")
  phase=$(figure eye_phase_ui "$out")
  awk -v t="$tck" -v o="$(calc "$data0 + 0.5e-9")" -v ui="$UI" -v p="$phase" \
    'BEGIN { e = (t - o) / ui - p + 0.5; e = e - int(e); if (e < 0) e += 1; printf "%.6g", e - 0.5 }'
}

# calibration runs: mid codes, then the duty corrector moved, then the delay line moved
say "calibration runs"
guess=$(calc "0.5e-9 + $T")
lane_run cal1 1 0 "$guess" 0 64 256 32 32 32
measure_cal cal1
lane_run cal2 1 0 "$guess" 0 80 256 32 32 32
measure_cal cal2
lane_run cal3 1 0 "$guess" 0 64 320 32 32 32
measure_cal cal3

# duty corrector code from its slope at this corner
duty1=$(figure duty_pct "$run/cal1.fig")
duty2=$(figure duty_pct "$run/cal2.fig")
duty_slope=$(calc "($duty2 - $duty1) / 16")
awk -v s="$duty_slope" 'BEGIN { exit !(s > 0.01) }' || fail "dcc moves the duty by $duty_slope % a code"
dcc_code=$(awk -v d="$duty1" -v s="$duty_slope" 'BEGIN { c = 64 + (50 - d) / s; c = int(c + (c < 0 ? -0.5 : 0.5)); print (c < 0 ? 0 : (c > 127 ? 127 : c)) }')
say "duty $duty1 % at code 64, $duty_slope % a code, dcc code $dcc_code"

# delay line code from its slope, after the duty step has moved the CK rise
strobe1=$(figure strobe_delay_ps "$run/cal1.fig")
strobe3=$(figure strobe_delay_ps "$run/cal3.fig")
dly_slope=$(calc "($strobe3 - $strobe1) / 64")
awk -v s="$dly_slope" 'BEGIN { exit !(s > 0.05) }' || fail "dly moves the strobe by $dly_slope ps a code"
error1=$(centre_error cal1)
shift_ps=$(calc "-$error1 * $UI * 1e12 + (50 - $duty1) / 100 * $T * 1e12 / 2")
dly_code=$(awk -v s="$shift_ps" -v k="$dly_slope" 'BEGIN { c = 256 + s / k; c = int(c + (c < 0 ? -0.5 : 0.5)); print (c < 0 ? 0 : (c > 511 ? 511 : c)) }')
say "CK $error1 UI after the eye centre, dly $dly_slope ps a code, dly code $dly_code"

# gate fine delay at codes 0 and 31, gate alone with its strobe held low
say "gate fine delay"
cat > "$run/gate.sp" <<EOF
* gate fine delay, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param wires=$wires
vsup vdd 0 {vdd}
vlow s0 0 {vdd}
Nsn dqs s0 0 0 nmos_lvt l=20n nfin=4
Nsp dqs s0 vdd vdd pmos_lvt l=20n nfin=6
ven en 0 PWL(0 0 0.2n 0 0.22n {vdd} 2.2n {vdd} 2.22n 0 2.6n 0 2.62n {vdd} 4.6n {vdd} 4.62n 0)
vf f 0 PWL(0 0 2.4n 0 2.42n {vdd})
vcont cont 0 0
vbl32 bl32 0 {vdd}
xgate dqs en cont f f f f f bl32 gout run vdd 0 gate
Nl1n l1 gout 0 0 nmos_lvt l=20n nfin=4
Nl1p l1 gout vdd vdd pmos_lvt l=20n nfin=4
Nl2n l2 run 0 0 nmos_lvt l=20n nfin=4
Nl2p l2 run vdd vdd pmos_lvt l=20n nfin=4
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p 4.8n 0 1p
let last = time[length(time)-1]
echo tran-end \$&last 4.8e-9
wrdata gate.txt v(en) v(run)
.endc
.end
EOF
spice gate.sp
printf '0 0.1n 2.3n\n31 2.5n 4.7n\n' > "$run/gate.windows"
"$bin/tisdq-meas" steps "$run/gate.txt" "v(en)" "v(run)" --level "$half" --edge rise \
  --window-list "$run/gate.windows" --table "$run/gate.table" > "$run/gate.fig" || fail "gate delay measurement failed"
read -r gate_d0 gate_d31 < <(awk '$1 == 0 { a = $2 } $1 == 31 { b = $2 } END { print a, b }' "$run/gate.table")
[ -n "${gate_d31:-}" ] || fail "no gate delay table"
say "gate fine delay $gate_d0 ps at code 0, $gate_d31 ps at code 31"

# en on the controller grid, fine code to the middle of the static preamble at the gate
gate_path=$(figure gate_delay_ps "$run/cal1.fig")
target=$(calc "$start + 2 * $T + $gate_path * 1e-12")
t_en=$(calc "int(($target - $gate_d0 * 1e-12) / $GRID) * $GRID")
gate_code=$(awk -v r="$(calc "($target - $t_en) * 1e12")" -v a="$gate_d0" -v b="$gate_d31" \
  'BEGIN { c = (r - a) / (b - a) * 31; c = int(c + 0.5); print (c < 0 ? 0 : (c > 31 ? 31 : c)) }')
say "en at $t_en s, gate code $gate_code"

# lane with the found codes, every burst compared
say "lane run, $bursts bursts"
lane_run lane "$bursts" "$gate_code" "$(calc "$t_en - $start")" 1 "$dcc_code" "$dly_code" 32 32 32
measure_cal lane

# which DQ bit the first CK edge takes, from the path delays of this run
strobe_ps=$(figure strobe_delay_ps "$run/lane.fig")
data_ps=$(figure data_delay_ps "$run/lane.fig")
lead=$(awk -v s="$strobe_ps" -v d="$data_ps" -v ui="$UI" 'BEGIN { x = (s - d) * 1e-12 / ui; m = int(x); if (x < 0 && m != x) m--; print m }')
awk -v dir="$run" '{ e = ""; o = ""; for (i = 1; i <= length($0); i++) { if (i % 2) e = e substr($0, i, 1); else o = o substr($0, i, 1) } print e > (dir "/sent.even"); print o > (dir "/sent.odd") }' "$run/lane.sent"
parity_file() { if (( $1 % 2 == 0 )); then echo "$run/sent.even"; else echo "$run/sent.odd"; fi; }
slip_for() { echo $(( ($1 - ($1 % 2 + 2) % 2) / 2 - 4 )); }
say "the first CK edge takes data bit $lead - 8 of its burst"

# compare both demuxes burst by burst, by position
"$bin/tisdq-meas" bits "$run/lane.txt" --clock "v(wclke)" --data "v(qe0),v(qe1),v(qe2),v(qe3)" --level "$half" \
  --sent "$(parity_file "$lead")" --slip "$(slip_for "$lead")" --bursts --prefix even_ > "$run/bits.fig" || fail "bit compare failed"
"$bin/tisdq-meas" bits "$run/lane.txt" --clock "v(wclko)" --data "v(qo0),v(qo1),v(qo2),v(qo3)" --level "$half" \
  --sent "$(parity_file $((lead + 1)))" --slip "$(slip_for $((lead + 1)))" --bursts --prefix odd_ >> "$run/bits.fig" || fail "bit compare failed"
cat "$run/bits.fig" >&2

# eye over every burst, energy while streaming, termination and driver power
first_data=$(calc "$start + 8 * $T")
window=(--from "$(calc "$first_data + $period + 1e-9")" --to "$(calc "$first_data + $period + 1e-9 + 8 * $T")")
{
  "$bin/tisdq-meas" eye "$run/lane.txt" "v(outp)" "v(outn)" --ui "$UI" --from "$(calc "$first_data + 0.5e-9")" \
    --to "$(calc "$first_data + ($bursts - 1) * $period + 16 * $T + 0.5e-9")" --out "$run/eye.dat" --prefix all_
  "$bin/tisdq-meas" energy "$run/lane.txt" "i(vsup)" --vdd "$vdd" "${window[@]}" --prefix ip_
  "$bin/tisdq-meas" energy "$run/lane.txt" "i(vsupq)" --vdd "$vdd" "${window[@]}" --prefix drv_
  "$bin/tisdq-meas" energy "$run/lane.txt" pterm --vdd 1 "${window[@]}" --prefix term_
} > "$run/lane2.fig" || fail "eye or energy measurement failed"
cat "$run/lane2.fig" >&2

# figures
errors=$(( $(figure even_errors "$run/bits.fig") + $(figure odd_errors "$run/bits.fig") ))
bits=$(( $(figure even_bits "$run/bits.fig") + $(figure odd_bits "$run/bits.fig") ))
ip_mw=$(figure ip_power_mw "$run/lane2.fig")
echo "sch_errors = $errors"
echo "sch_bits = $bits"
echo "sch_eye_height_mv = $(figure all_eye_height_mv "$run/lane2.fig")"
echo "sch_eye_width_ui = $(figure all_eye_width_ui "$run/lane2.fig")"
echo "sch_energy_pj_per_bit = $(calc "$ip_mw * 1e-3 / 12e9 * 1e12")"
echo "sch_ip_power_mw = $ip_mw"
echo "sch_term_power_mw = $(figure term_power_mw "$run/lane2.fig")"
echo "sch_driver_power_mw = $(figure drv_power_mw "$run/lane2.fig")"
echo "sch_duty_pct = $(figure duty_pct "$run/lane.fig")"
echo "code_gate = $gate_code"
echo "code_dcc = $dcc_code"
echo "code_dly = $dly_code"
echo "strobe_lead_ui = $lead"
