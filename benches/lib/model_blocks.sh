# Block decks of the model bench
# Sourced after common.sh and slice.sh. Each block is placed by one function here, so a change of
# its ports is an edit of one line.

# edge times of the channel runs, in ps
# The victim's windows are 24 UI long, so that about 19 UI of memory follow the 400 ps flight of
# the long channel. The neighbours' windows are 14 UI, long enough for their near-end crosstalk
# to come back from the driver.
own_rise_ps=200
own_fall_ps=2200
neighbour_rise_ps=4200
neighbour_window_ps=1166.67
neighbour_fall_ps=$(calc "$neighbour_rise_ps + $neighbour_window_ps")
channel_stop_ps=$(calc "$neighbour_fall_ps + $neighbour_window_ps + 10")

# settings lines of the long-mode block runs, shared by the model bench and the lane's replay
long_mode_settings() {
  cat <<EOF
vdd = $vdd
long_channel = $run/chan_long.txt
own_rise_ps = $own_rise_ps
own_fall_ps = $own_fall_ps
neighbour_rise_ps = $neighbour_rise_ps
neighbour_fall_ps = $neighbour_fall_ps
neighbour_window_ps = $neighbour_window_ps
long_receiver = $run/rx_long.txt
ramp_start_ps = $ramp_start_ps
ramp_top_ps = $ramp_top_ps
ramp_end_ps = $ramp_end_ps
step_time_ps = $step_time_ps
step_window_ps = $step_window_ps
clock_period_ps = $(calc "$T * 1e12")
EOF
}

# block instances
inst_drv40() { echo "x$1 $2 $3 $4 vddq 0 drv40"; }              # NAME DIN OE PAD
inst_pad() { echo "x$1 $2 $3 0 pad"; }                          # NAME PAD SUPPLY
inst_term() { echo "x$1 $2 $3 0 term"; }                        # NAME PAD EN
inst_rxamp() { echo "x$1 $2 vref cal $3 $4 nbias vdd 0 rxamp"; }  # NAME PAD OUTP OUTN
inst_sampler() {                                                # NAME INP INN CLK Q TRIM_PREFIX
  echo "x$1 $2 $3 $4 run $5 ${6}0 ${6}1 ${6}2 ${6}3 ${6}4 ${6}5 nbias vdd 0 sampler"
}
inst_ckgen() { echo "x$1 $2 $3 $4 vdd 0 ckgen"; }               # NAME IN CK CKB
inst_dsk() { echo "x$1 $2 $3 ${4}0 ${4}1 ${4}2 ${4}3 ${4}4 ${4}5 vdd 0 dsk"; }  # NAME IN OUT CODE_PREFIX
inst_bias() { echo "xbias iref nbias pbias vdd 0 bias"; }

# a CMOS inverter as a driver or a load, FINS a side
inverter() { echo "N$1n $3 $2 0 0 nmos_lvt l=20n nfin=$4"; echo "N$1p $3 $2 vdd vdd pmos_lvt l=20n nfin=$4"; }

block_head() {
  cat <<EOF
* tisdq model bench, $1, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param wires=$wires
.option klu gmin=1e-10 method=gear
vsup vdd 0 {vdd}
EOF
}

# transient to STOP at a maximum step of STEP, end check, then the columns written to TABLE
# Lines in $before_transient go ahead of the transient.
block_transient() {
  local stop=$1 step=$2 table=$3; shift 3
  cat <<EOF
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
${before_transient:-}
tran $step $stop 0 $step
let last = time[length(time)-1]
echo tran-end \$&last $stop
rusage time
wrdata $table $*
.endc
.end
EOF
}

# Channel steps: MODE TERMINATION VREF, edges at the times of model_events
# The victim rises and falls, then neighbour a rises and neighbour b falls, each edge 20 ps
# long from a source behind 100 ohm, as in the lane.
channel_deck() {
  local mode=$1 termination=$2 vref=$3
  local rise=$(calc "$own_rise_ps * 1e-12 - 10e-12") fall=$(calc "$own_fall_ps * 1e-12 - 10e-12")
  local arise=$(calc "$neighbour_rise_ps * 1e-12 - 10e-12") bfall=$(calc "$neighbour_fall_ps * 1e-12 - 10e-12")
  block_head "$mode channel steps"
  cat <<EOF
.include "$root/build/channels/chan_${mode}_dq.sp"
vsupq vddq 0 {vdd}
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
iref vdd iref {20u/rspread}
$(inst_bias)
voe oedq 0 {vdd}
vsv dv0 0 PWL(0 0 $rise 0 $(calc "$rise + 20e-12") {vdd} $fall {vdd} $(calc "$fall + 20e-12") 0)
vsa da0 0 PWL(0 0 $arise 0 $(calc "$arise + 20e-12") {vdd})
vsb db0 0 PWL(0 {vdd} $bfall {vdd} $(calc "$bfall + 20e-12") 0)
rsa da0 da 100
rsv dv0 dv 100
rsb db0 db 100
$(inst_drv40 dra da oedq na)
$(inst_drv40 drv dv oedq nv)
$(inst_drv40 drb db oedq nb)
$(inst_pad pna na vddq)
$(inst_pad pnv nv vddq)
$(inst_pad pnb nb vddq)
xch na nv nb fa fv fb 0 chan_${mode}_dq
$(inst_pad pfa fa vdd)
$(inst_pad pfv fv vdd)
$(inst_pad pfb fb vdd)
vten ten 0 $termination
$(inst_term tma fa ten)
$(inst_term tmv fv ten)
$(inst_term tmb fb ten)
vref vref 0 $vref
vcal cal 0 0
$(inst_rxamp rx fv outp outn)
EOF
  before_transient=$'op\nprint v(nbias) v(pbias) v(iref)' \
    block_transient "$(calc "$channel_stop_ps * 1e-12")" 2p "chan_$mode.txt" "v(fv) v(fa) v(fb)"
}

# Receiver transfer and step at the mode's common mode: LOW HIGH are the ramp's ends and
# STEP_LOW STEP_HIGH the step's, all at the pad, against VREF
# Both samplers are clocked by ckgen at 6 GHz with trim code 32, and each q drives a 2-fin
# inverter, as the demux input. The bias rails start from the channel run's operating point and
# each sampler's SR latch from q low, because at ff the operating point does not converge from
# ngspice's own guess.
receiver_deck() {
  local mode=$1 vref=$2 low=$3 high=$4 step_low=$5 step_high=$6
  local t0=$(calc "$ramp_start_ps * 1e-12") t1=$(calc "$ramp_top_ps * 1e-12") t2=$(calc "$ramp_end_ps * 1e-12")
  local ts=$(calc "$step_time_ps * 1e-12")
  block_head "$mode receiver"
  cat <<EOF
.nodeset v(nbias)=$bias_nbias v(pbias)=$bias_pbias v(iref)=$bias_iref v(qe)=0 v(xsme.qb)=$vdd v(qo)=0 v(xsmo.qb)=$vdd
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
iref vdd iref {20u/rspread}
$(inst_bias)
vin pin0 0 PWL(0 $low $t0 $low $t1 $high $t2 $low $(calc "$t2 + 50e-12") $step_low $ts $step_low $(calc "$ts + 5e-12") $step_high)
rin pin0 pin 10
vvref vref0 0 $vref
rvref vref0 vref 200
vcal cal 0 0
vrun run 0 {vdd}
$(inst_rxamp rx pin outp outn)
vclk clk0 0 PULSE(0 {vdd} 100p 20p 20p $(calc "$T / 2 - 20e-12") $T)
$(inverter ck1 clk0 clkb 4)
$(inst_ckgen ckg clkb ck ckb)
$(inst_sampler sme outp outn ck qe te)
$(inst_sampler smo outp outn ckb qo to)
$(code_sources te 6 32)
$(code_sources to 6 32)
$(inverter lqe qe lqeb 2)
$(inverter lqo qo lqob 2)
EOF
  block_transient "$(calc "$receiver_stop_ps * 1e-12")" 1p "rx_$mode.txt" "v(pin) v(vref) v(outp) v(outn) v(ck) v(qe) v(qo)"
}

# ---- measured parameters of the link model ----

source benches/lib/strobe_path.sh
source benches/lib/offset_trim.sh
source benches/lib/detector.sh

# maximum step of every parameter deck
# At 2 ps the delay bench's rising dly steps moved by at most 0.051 ps against 1 ps.
block_step=2p

# dsk codes, three strobe periods each
# Multiples of 8 and the top code, so that a fault in any of the three upper bits shows in the table.
# The middle period is measured and a third follows it, because dsk holds an edge for up to 160 ps
# and a code change that meets an edge inside dsk moves it (20 ps at code 24 with two periods).
dsk_codes="0 8 16 24 32 40 48 56 63"
dsk_lead_ps=200
dsk_hold_periods=3

# flight deck: DQS toggles from the DRAM, and the victim DQ rises with its fifth rising edge
flight_start_ps=100
flight_periods=6
flight_dq_edge=4

# origin deck: pad replay from 0.4 ns at dly 0 and dsk 0, three periods a dcc code
# The gate opens on en at code 0 within 0.25 ns at every corner, before the first strobe edge.
# A dcc code changes a quarter period after the first pad rise of its periods, once the last
# edges of the code before have left dcc, and its last period is measured.
origin_start_ps=400
origin_dcc_codes="64 40 88"
origin_hold_periods=3
origin_tail_ps=450

# dly deck: tap codes and the top code, strobe stopped while a code changes
# Each code gets two periods and the second is measured. The next change waits for the falling
# edge to leave dly, from a delay bound of 130 ps plus 190 ps over the codes (ss: 122 ps at code
# 0 and a range of 183 ps on the delay bench).
dly_codes="0 64 128 192 256 320 384 448 511"
dly_restart_ps=25
dly_bound_ps=130
dly_span_ps=190
dly_clear_ps=30

# gate deck: en rises at code 0, falls, and rises again at code 31 after 0.5 ns low
gate_rise_ps=100
gate_fall_ps=600
gate_again_ps=1100
gate_code_ps=800
gate_stop_ps=4400

# sampler deck: first CK rise, trim codes and the pad edge's first guess
# Decisions 0 to 5 search the input trip point of the even sampler at trim code 8 and of the odd
# one at 56, and decisions 6 to 11 the time of a pad edge that each sampler just sees, at code 32.
sampler_first_ps=250
sampler_trim_low=8
sampler_trim_high=56
sampler_edge_guess_ps=-10

# detector step deck: CK and CKB swap their DC levels
detector_step_ps=200
detector_step_stop_ps=7500

# reference current and bias of a parameter deck
parameter_bias() {
  echo "* 20 uA reference from a bandgap voltage over an IP resistor, so it scales as 1/rspread"
  echo "iref vdd iref {20u/rspread}"
  inst_bias
}

# a wire load on each named net
wire_loads() {
  local net
  for net in "$@"; do echo "Cw$net $net 0 {0.15f*cspread*wires}"; done
}

# bias levels, the start levels of the decks with latches
bias_deck() {
  block_head "bias levels"
  parameter_bias
  printf '%s\n' .control op "print v(nbias) v(pbias) v(iref) v(xbias.pd)" .endc .end
}

# DQS from the DRAM to rxdqs, and the victim DQ from the DRAM to the sampler inputs, launched together
# rxdqs drives a 2-fin inverter as the gate's input. Each receiver output carries the 32 input-pair
# fins of the two samplers as a MOS load.
flight_deck() {
  local start launch stop
  start=$(calc "$flight_start_ps * 1e-12")
  launch=$(calc "$start + $flight_dq_edge * $T")
  stop=$(calc "$start + $flight_periods * $T + 0.6e-9")
  block_head "DQ and DQS flight"
  cat <<EOF
.include "$root/build/channels/chan_long_dq.sp"
$bias_start
vsupq vddq 0 {vdd}
$(parameter_bias)

* strobe from the DRAM
voes oedqs 0 {vdd}
$(dqs_drive "$start" "$flight_periods" 50)
$(strobe_dqs_channel)
xrxs ft fc dqs nbias vdd 0 rxdqs
$(inverter gin dqs dqsb 2)

* victim DQ, neighbours held low
voedq oedq 0 {vdd}
vsv dv0 0 PWL(0 0 $(calc "$launch - 10e-12") 0 $(calc "$launch + 10e-12") {vdd})
vsa da0 0 0
vsb db0 0 0
$(slice_dram_dq)
$(slice_channel_dq long '{vdd}')
vref vref 0 $parameter_vref
vcal cal 0 0
$(inst_rxamp rx fv outp outn)
Nsip 0 outp 0 0 nmos_lvt l=20n nfin=32
Nsin 0 outn 0 0 nmos_lvt l=20n nfin=32
$(wire_loads dqs dqsb outp outn)
EOF
  block_transient "$stop" "$block_step" flight.txt "v(dt) v(dv) v(ft) v(fc) v(outp) v(outn)"
}

# strobe path from rxdqs to the sampler clock pins on the flight deck's pad period, dcc stepped
origin_deck() {
  local start schedule code k=0 periods stop
  start=$(calc "$origin_start_ps * 1e-12")
  for code in $origin_dcc_codes; do
    if [ "$k" = 0 ]; then
      schedule="0 $code"
    else
      schedule="$schedule"$'\n'"$(calc "$start + ($k * $origin_hold_periods + 0.25) * $T") $code"
    fi
    k=$((k + 1))
  done
  periods=$((k * origin_hold_periods))
  stop=$(calc "$start + $periods * $T + $origin_tail_ps * 1e-12")
  block_head "strobe origin and dcc codes"
  cat <<EOF
$bias_start
$(parameter_bias)
$(pad_sources "$start" "$static_ft" "$static_fc" "$periods" "$run/flight.period")
$(strobe_chain 20e-12 0 0)
$(dcc_code_sources <<< "$schedule")
$(strobe_loads)
$(wire_loads dqs gout dout yout sout kout ck ckb run)
EOF
  block_transient "$stop" "$block_step" origin.txt "v(ft) v(fc) v(ck) v(ckb)"
}

# dly alone between a two-inverter driver and dist, codes changed with the strobe stopped
# Writes the strobe source and dly.schedule (code, change time, first rise at the source).
dly_deck() {
  awk -v codes="$dly_codes" -v T="$T" -v restart="$dly_restart_ps" -v bound="$dly_bound_ps" \
    -v span="$dly_span_ps" -v clear="$dly_clear_ps" -v schedule="$run/dly.schedule" -v vdd="$vdd" '
    BEGIN {
      n = split(codes, code, " ")
      change = 0
      print "# code change_s rise_s" > schedule
      printf "vsrc src 0 PWL(0 0"
      for (k = 1; k <= n; k++) {
        rise = change + restart * 1e-12
        printf "%d %.10g %.10g\n", code[k], change, rise > schedule
        for (j = 0; j < 2; j++) {
          t = rise + j * T
          printf "\n+ %.10g 0 %.10g %s %.10g %s %.10g 0", t - 10e-12, t + 10e-12, vdd, t + T / 2 - 10e-12, vdd, t + T / 2 + 10e-12
        }
        change = rise + 1.5 * T + (bound + span * code[k] / 511 + clear) * 1e-12
      }
      print ")"
      printf "%.10g\n", change > (schedule ".stop")
    }' > "$run/dly.source"
  local codes
  codes=$(awk '!/^#/ { print $2, $1 }' "$run/dly.schedule")
  block_head "dly codes"
  cat <<EOF
$bias_start
$(parameter_bias)
$(cat "$run/dly.source")
$(inverter src1 src srcb 4)
$(inverter src2 srcb in 4)
xdly in out dc0 dc1 dc2 df0 df1 df2 df3 df4 df5 nbias pbias vdd 0 dly
xdist out sout vdd 0 dist
$(dly_code_sources <<< "$codes")
$(wire_loads srcb in out)
Cwsout sout 0 {4f*cspread*wires}
EOF
  block_transient "$(cat "$run/dly.schedule.stop")" "$block_step" dly.txt "v(in) v(out)"
}

# gate alone, strobe held low: en rises at code 0, falls, and rises again at code 31
# out drives a 2-fin inverter as dcc's input, and run an inverter of the 48 gate fins that it
# drives in the slice (two demuxes and two samplers).
gate_deck() {
  block_head "gate delay and step"
  cat <<EOF
$bias_start
$(parameter_bias)
vdqs dqs 0 0
ven en 0 PWL(0 0 ${gate_rise_ps}p 0 $((gate_rise_ps + 20))p {vdd} ${gate_fall_ps}p {vdd} $((gate_fall_ps + 20))p 0
+ ${gate_again_ps}p 0 $((gate_again_ps + 20))p {vdd})
vcode code 0 PWL(0 0 ${gate_code_ps}p 0 $((gate_code_ps + 20))p {vdd})
vcont cont 0 0
vbl32 bl32 0 {vdd}
xgate dqs en cont code code code code code bl32 gout run nbias vdd 0 gate
$(inverter gl gout goutb 2)
Nrln runb run 0 0 nmos_lvt l=20n nfin=14
Nrlp runb run vdd vdd pmos_lvt l=20n nfin=34
$(wire_loads gout goutb run runb)
EOF
  block_transient "$(calc "$gate_stop_ps * 1e-12")" "$block_step" gate.txt "v(en) v(run)"
}

# trim pins of one sampler, code LOW before TIME and HIGH after
sampler_code() {
  local prefix=$1 low=$2 high=$3 time=$4 k
  for ((k = 0; k < 6; k++)); do
    echo "B$prefix${k} ${prefix}${k}r 0 V={(time < $time ? $(( (low >> k) & 1 )) : $(( (high >> k) & 1 ))) * vdd}"
    echo "R$prefix${k} ${prefix}${k}r $prefix$k 1k"
  done
  wire_loads $(for ((k = 0; k < 6; k++)); do printf '%s ' "$prefix$k"; done)
}

# rxamp and both samplers on ckgen's clock, searched in bench elements as the offset bench does
# Through decision 5 the pad sits at Vref and a test current into the receiver outputs moves the
# sampler input, selected by phase for the even and the odd sampler. From 5.6 periods on, the pad
# swings by AMPLITUDE about Vref and rises near each CK rise and falls near each CKB rise, each
# edge moved by its sampler's search.
sampler_deck() {
  local amplitude=$1 t0 stop switch
  t0=$(calc "$sampler_first_ps * 1e-12")
  stop=$(calc "$t0 + 11.5 * $T + 90e-12")
  switch=$(calc "$t0 + 5.6 * $T")
  local q_even="(v(qe) > vdd/2)" q_odd="(v(qo) > vdd/2)" search_even search_odd
  search_even="v(idxe) < 5 ? ($q_even ? -1 : 1) * 32m / pow(2, floor(v(idxe))) : 0"
  search_odd="v(idxo) < 5 ? ($q_odd ? -1 : 1) * 32m / pow(2, floor(v(idxo))) : 0"
  block_head "sampler offset, trim step and aperture"
  cat <<EOF
$bias_start
.nodeset v(qe)=0 v(xsme.qb)=$vdd v(qo)=0 v(xsmo.qb)=$vdd
$(parameter_bias)

* clock through ckgen, first CK rise near t0
vclk clk0 0 PULSE(0 {vdd} $(calc "$t0 - $T / 2 - 40e-12") 20p 20p $(calc "$T / 2 - 20e-12") $T)
$(inverter ck1 clk0 clkb 4)
$(inst_ckgen ckg clkb ck ckb)

* decision windows and searches
$(trim_windows)
$(state sre e "-$(calc "($sampler_trim_high - $sampler_trim_low) / 2 * 2.8e-3")" "$search_even")
$(state sro o "$(calc "($sampler_trim_high - $sampler_trim_low) / 2 * 2.8e-3")" "$search_odd")
$(state ape e 0 "v(idxe) > 6 && v(idxe) < 11 ? ($q_even ? 1 : -1) * 16 / pow(2, floor(v(idxe) - 6)) : 0")
$(state apo o 0 "v(idxo) > 6 && v(idxo) < 11 ? ($q_odd ? -1 : 1) * 16 / pow(2, floor(v(idxo) - 6)) : 0")

* pad at Vref, then the searched edges
Bphase phase 0 V={time - $t0 - $T * floor((time - $t0 + $T / 4) / $T)}
Bpad pin0 0 V={$parameter_vref + (time > $switch ? $amplitude * (tanh((v(phase) - ($sampler_edge_guess_ps + v(ape)) * 1p) / 8p) - tanh((v(phase) - $T / 2 - ($sampler_edge_guess_ps + v(apo)) * 1p) / 8p) - 1) : 0)}
rin pin0 pin 10
vvref vref0 0 $parameter_vref
rvref vref0 vref 200
vcal cal 0 0
vrun run 0 {vdd}
$(inst_rxamp rx pin outp outn)

* test current into the receiver outputs, the odd search from 30 ps after each CK rise to 30 ps
* after each CKB rise and the even one otherwise, filtered to a 10 ps edge
Bsel sel 0 V={time > $switch ? 0 : (v(phasee) > 0.18 && v(phasee) < 0.68 ? v(sro) : v(sre))}
Rsel sel self 1k
Csel self 0 10f
Binjp 0 outp I={v(self) / 2000}
Binjn outn 0 I={v(self) / 2000}

* samplers, trim codes, q loads
$(inst_sampler sme outp outn ck qe te)
$(inst_sampler smo outp outn ckb qo to)
$(sampler_code te "$sampler_trim_low" 32 "$(calc "$t0 + 5 * $T + 80e-12")")
$(sampler_code to "$sampler_trim_high" 32 "$(calc "$t0 + 5.5 * $T + 80e-12")")
$(inverter lqe qe lqeb 2)
$(inverter lqo qo lqob 2)
$(wire_loads outp outn ck ckb qe qo)
EOF
  block_transient "$stop" "$block_step" sampler.txt "v(ck) v(ckb) v(outp) v(outn) v(qe) v(qo) v(pin)"
}

# duty detector with CK and CKB swapped at DC through two inverters each, for its filters' step
detector_step_deck() {
  local at
  at=$(calc "$detector_step_ps * 1e-12")
  block_head "detector step"
  cat <<EOF
$(parameter_bias)
vstep s0 0 PWL(0 0 $at 0 $(calc "$at + 20e-12") {vdd})
$(inverter d1 s0 s1 4)
$(inverter d2 s1 ck 4)
$(inverter d3 s0 ckb 4)
vclk clk 0 0
vchop chop 0 0
xdet ck ckb clk chop up vdd 0 dutydet
$(inverter lu up upb 1)
$(wire_loads s1 ck ckb up upb)
EOF
  block_transient "$(calc "$detector_step_stop_ps * 1e-12")" "$block_step" detector_step.txt "v(ck) v(xdet.fa) v(xdet.fb)"
}

# dsk codes stepped inside one transient, dsk_hold_periods strobe periods a code, each from a
# quarter period before a rising input edge, from an inverter driver into ckgen as its load
dsk_deck() {
  local schedule="" code k=0 t
  for code in $dsk_codes; do
    t=$(calc "$dsk_lead_ps * 1e-12 + $k * $dsk_hold_periods * $T - $T / 4")
    [ "$k" = 0 ] && t=0
    schedule="$schedule $t $code"
    k=$((k + 1))
  done
  block_head "dsk codes"
  cat <<EOF
$(parameter_bias)
vclk clk0 0 PULSE(0 {vdd} $(calc "$dsk_lead_ps * 1e-12") 20p 20p $(calc "$T / 2 - 20e-12") $T)
$(inverter dr1 clk0 clkb 4)
$(inverter dr2 clkb sin 6)
$(inst_dsk dsk sin kout dk)
$(stepped_sources dk 6 "$schedule")
$(inst_ckgen ckg kout ck ckb)
$(wire_loads clkb sin kout ck ckb)
EOF
  block_transient "$(calc "$dsk_lead_ps * 1e-12 + $k * $dsk_hold_periods * $T")" "$block_step" "dsk.txt" "v(sin) v(kout) v(ck)"
}

# measured_parameters OUT [VREF] [HALF_SWING]
# Runs every parameter deck at the corner in the run folder and writes the link model's measured
# parameters to OUT as key = value lines, each with a comment naming its deck and measurement.
# VREF is the long mode's Vref and HALF_SWING half its DC swing at the pad, both in V (by
# default 0.19 V and 0.185 V at 0.7 V).
measured_parameters() {
  local out=$1 half_swing tool=build/logic/tisdq-model-bench
  local parameter_vref=${2:-$(calc "0.19 * $vdd / 0.7")} bias_start static_ft static_fc levels
  half_swing=${3:-$(calc "0.185 * $vdd / 0.7")}
  make -s model-bench 1>&2 || fail "the model bench does not build"

  say "parameter decks: bias levels"
  bias_deck > "$run/bias.sp"
  spice bias.sp
  read -r -a levels < <(awk '$2 == "=" && $1 ~ /^v\((nbias|pbias|iref|xbias\.pd)\)$/ { v[$1] = $3 }
    END { print v["v(nbias)"], v["v(pbias)"], v["v(iref)"], v["v(xbias.pd)"] }' "$run/bias.log")
  [ "${#levels[@]}" = 4 ] || fail "no bias levels in bias.log"
  bias_start=".nodeset v(nbias)=${levels[0]} v(pbias)=${levels[1]} v(iref)=${levels[2]} v(xbias.pd)=${levels[3]}"

  say "parameter decks: DQ and DQS flight from the DRAM"
  flight_deck > "$run/flight.sp"
  spice flight.sp
  pad_period "$run/flight.txt" "$(calc "$flight_start_ps * 1e-12 + ($flight_periods + 2) * $T")" > "$run/flight.period" \
    || fail "no full strobe period at the pads in flight.txt"
  read -r static_ft static_fc < <(awk 'NR == 1 { for (k = 1; k <= NF; k++) { if ($k == "v(ft)") a = k; if ($k == "v(fc)") b = k }; next }
    NR == 2 && a && b { print $a, $b; exit }' "$run/flight.txt")
  [ -n "$static_ft" ] && [ -n "$static_fc" ] || fail "no static strobe levels in flight.txt"

  say "parameter decks: strobe path from rxdqs to the sampler clock pins, dcc codes $origin_dcc_codes"
  origin_deck > "$run/origin.sp"
  spice origin.sp

  say "parameter decks: dly codes $dly_codes"
  dly_deck > "$run/dly.sp"
  spice dly.sp

  say "parameter decks: gate at codes 0 and 31"
  gate_deck > "$run/gate.sp"
  spice gate.sp

  say "parameter decks: sampler offset, trim step and aperture"
  sampler_deck "$half_swing" > "$run/sampler.sp"
  spice sampler.sp

  say "parameter decks: detector threshold ramp and filter step"
  (
    detector_ramp_decisions=20
    detector_span=0.02
    detector_hold=2.66667e-9
    detector_thresholds "$wires" "model:0"
  ) || fail "no detector thresholds"
  detector_step_deck > "$run/detector_step.sp"
  spice detector_step.sp

  say "parameter decks: dsk codes $dsk_codes"
  dsk_deck > "$run/dsk.sp"
  spice dsk.sp

  # settings of the measurements: the decks' tables and the timing variables above
  local name
  {
    echo "# parameter decks of this run at $SIGNOFF_CORNER"
    echo "vdd = $vdd"
    echo "clock_period_ps = $(calc "$T * 1e12")"
    echo "flight_launch_ps = $(calc "($flight_start_ps * 1e-12 + $flight_dq_edge * $T) * 1e12")"
    echo "detector_thresholds = $run/detector_model.fig"
    echo "dly_schedule = $run/dly.schedule"
    for name in flight origin dly gate sampler detector_step dsk; do
      echo "${name}_table = $run/$name.txt"
    done
    for name in flight_start_ps flight_dq_edge origin_start_ps origin_dcc_codes origin_hold_periods gate_rise_ps \
      gate_fall_ps gate_again_ps sampler_first_ps sampler_trim_low sampler_trim_high detector_step_ps dsk_codes \
      dsk_lead_ps dsk_hold_periods; do
      echo "$name = ${!name}"
    done
  } > "$run/parameters.settings"
  "$tool" parameters "$run/parameters.settings" > "$out" || fail "the parameter decks gave no parameters"
  say "measured parameters in $out"
}
