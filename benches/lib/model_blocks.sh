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
vclk clk0 0 PULSE(0 {vdd} $(calc "$dsk_lead_ps * 1e-12") 20p 20p $(calc "$T / 2 - 20e-12") $T)
$(inverter dr1 clk0 clkb 4)
$(inverter dr2 clkb sin 6)
$(inst_dsk dsk sin kout dk)
$(stepped_sources dk 6 "$schedule")
$(inst_ckgen ckg kout ck ckb)
EOF
  block_transient "$(calc "$dsk_lead_ps * 1e-12 + $k * $dsk_hold_periods * $T")" 1p "dsk.txt" "v(sin) v(kout) v(ck)"
}
