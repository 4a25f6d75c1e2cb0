# Slice netlist for the lane, strobe and short benches
# Sourced after common.sh. Each function writes deck lines to stdout.

T=166.667e-12
UI=83.333e-12
GRID=1333.33e-12

# channel ladders, built by tools/channels/build_channels.py
channel_files() {
  local route=$1 file
  for file in "$root/build/channels/chan_${route}_dq.sp" "$root/build/channels/chan_${route}_dqs.sp"; do
    [ -f "$file" ] || fail "missing channel $file (run make channels)"
    echo ".include \"$file\""
  done
}

# supplies and the reference current
slice_power() {
  cat <<EOF
* supplies: vdd for the IP, vddq for the DRAM drivers, vdda for the neighbour receivers
vsup vdd 0 {vdd}
vsupq vddq 0 {vdd}
vsupa vdda 0 {vdd}
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
iref vdd iref {20u/rspread}
EOF
}

# supplies, reference current and bias, for decks that place blocks without the slice's top cell
slice_supplies() {
  slice_power
  echo "xbias iref nbias pbias vdd 0 bias"
}

# DRAM side: drivers fed from the stimulus sources through 100 ohm, and their pads
slice_dram_dq() {
  cat <<EOF
* DRAM DQ drivers and pads
rsa da0 da 100
rsv dv0 dv 100
rsb db0 db 100
xdra da oedq na vddq 0 drv40
xdrv dv oedq nv vddq 0 drv40
xdrb db oedq nb vddq 0 drv40
xpna na vddq 0 pad
xpnv nv vddq 0 pad
xpnb nb vddq 0 pad
EOF
}

slice_dram_dqs() {
  cat <<EOF
* DRAM DQS drivers and pads
rst st0 dt 100
rsc sc0 dc 100
xdrt dt oedqs nt vddq 0 drv40
xdrc dc oedqs nc vddq 0 drv40
xpnt nt vddq 0 pad
xpnc nc vddq 0 pad
EOF
}

slice_dram() { slice_dram_dq; slice_dram_dqs; }

# channels, far-end pads and termination
slice_channel_dq() {
  local route=$1 termination=$2
  cat <<EOF
* DQ channel, controller pads and termination
xchdq na nv nb fa fv fb 0 chan_${route}_dq
xpfa fa vdd 0 pad
xpfv fv vdd 0 pad
xpfb fb vdd 0 pad
vtena tena 0 $termination
xtma fa tena tsa term
xtmv fv tena tsv term
xtmb fb tena tsb term
vtsa tsa 0 0
vtsv tsv 0 0
vtsb tsb 0 0
EOF
}

slice_channel_dqs() {
  local route=$1 termination=$2
  cat <<EOF
* DQS channel, controller pads and termination
xchdqs nt nc ft fc 0 chan_${route}_dqs
xpft ft vdd 0 pad
xpfc fc vdd 0 pad
vtens tens 0 $termination
xtmt ft tens tst term
xtmc fc tens tsc term
vtst tst 0 0
vtsc tsc 0 0
EOF
}

slice_channel() { slice_channel_dq "$@"; slice_channel_dqs "$@"; }

# receivers: the victim's into the samplers, the neighbours' as loads on vdda
slice_receivers() {
  local vref=$1 cal=$2
  cat <<EOF
* bench Vref through 200 ohm
vvref vref0 0 $vref
rvref vref0 vref 200
vcal cal 0 $cal
xrxv fv vref cal outp outn nbias vdd 0 rxamp
xrxa fa vref cal oap oan nbias vdda 0 rxamp
xrxb fb vref cal obp obn nbias vdda 0 rxamp
EOF
}

# strobe path from the DQS receiver to the sampler clock pins
slice_strobe_path() {
  cat <<EOF
* strobe path
xrxs ft fc dqs nbias vdd 0 rxdqs
xgate dqs en cont gf0 gf1 gf2 gf3 gf4 bl32 gout run nbias vdd 0 gate
xdcc gout dout dd0 dd1 dd2 dd3 dd4 dd5 dd6 nbias pbias vdd 0 dcc
xdly dout yout dc0 dc1 dc2 df0 df1 df2 df3 df4 df5 nbias pbias vdd 0 dly
xdist yout sout vdd 0 dist
xdsk sout kout dk0 dk1 dk2 dk3 dk4 dk5 vdd 0 dsk
xckg kout ck ckb vdd 0 ckgen
xdet ck ckb detclk chop up vdd 0 dutydet
vbl32 bl32 0 {vdd}
vdetclk detclk 0 0
vchop chop 0 0
EOF
}

# DC code sources: NAME PREFIX WIDTH CODE writes one source a bit, lowest first
code_sources() {
  local prefix=$1 width=$2 code=$3 bits k
  read -r -a bits <<< "$(levels "$code" "$width")"
  for ((k = 0; k < width; k++)); do
    echo "v$prefix$k $prefix$k 0 ${bits[$k]}"
  done
}

# code sources that step through a list of codes at the given times
# usage: stepped_sources PREFIX WIDTH "t0 code0 t1 code1 ..."
stepped_sources() {
  local prefix=$1 width=$2 schedule=($3) k i bit level points previous
  for ((k = 0; k < width; k++)); do
    points="" previous=""
    for ((i = 0; i < ${#schedule[@]}; i += 2)); do
      bit=$(( (schedule[i + 1] >> k) & 1 ))
      if (( bit )); then level='{vdd}'; else level=0; fi
      if [ -z "$previous" ]; then
        points="0 $level"
      elif [ "$level" != "$previous" ]; then
        points="$points ${schedule[i]} $previous $(calc "${schedule[i]} + 20e-12") $level"
      fi
      previous=$level
    done
    echo "v$prefix$k $prefix$k 0 PWL($points)"
  done
}

# the strobe path with DC codes from the logic
slice_strobe() {
  local gate_code=$1 dcc_code=$2 dly_code=$3 dsk_code=$4 cont=$5
  slice_strobe_path
  echo "vcont cont 0 $cont"
  code_sources gf 5 "$gate_code"
  code_sources dd 7 "$dcc_code"
  code_sources df 6 $((dly_code & 63))
  code_sources dc 3 $((dly_code >> 6))
  code_sources dk 6 "$dsk_code"
}

# samplers and demuxes, with gather's inputs as loads
slice_samplers() {
  local trim_even=$1 trim_odd=$2
  cat <<EOF
* samplers, even on CK and odd on CKB
xsme outp outn ck run qe te0 te1 te2 te3 te4 te5 nbias vdd 0 sampler
xsmo outp outn ckb run qo to0 to1 to2 to3 to4 to5 nbias vdd 0 sampler
EOF
  code_sources te 6 "$trim_even"
  code_sources to 6 "$trim_odd"
  cat <<EOF

* demuxes
xdme qe ck run qe0 qe1 qe2 qe3 wclke vdd 0 demux
xdmo qo ckb run qo0 qo1 qo2 qo3 wclko vdd 0 demux
EOF
  local net
  for net in qe0 qe1 qe2 qe3 wclke qo0 qo1 qo2 qo3 wclko; do
    echo "Ng${net}n g${net} ${net} 0 0 nmos_lvt l=20n nfin=2"
    echo "Ng${net}p g${net} ${net} vdd vdd pmos_lvt l=20n nfin=2"
  done
}

# sampler and demux clock inputs, for the strobe calibration
# Each sampler is its clock gates alone (the 12-fin tail and four 2-fin reset PMOS), as MOS loads.
# Each demux keeps its pin inverter, clk stage and clkb inverter, and the latch gates on clk and
# clkb are MOS loads of the same fin counts (5 n and 3 p on clk, 4 n and 5 p on clkb). CK and CKB
# then see the gates they see in the slice, with 262 devices fewer than whole samplers and demuxes.
slice_clock_loads() {
  local pin side sampler
  for pin in ck ckb; do
    if [ "$pin" = ck ]; then side=lde; sampler=lse; else side=ldo; sampler=lso; fi
    cat <<EOF

* clock input of the sampler on $pin
N${sampler}tn 0 $pin 0 0 nmos_lvt l=20n nfin=12
N${sampler}rp vdd $pin vdd vdd pmos_lvt l=20n nfin=8

* clock input of the demux on $pin
N${side}ip ${side}i $pin vdd vdd pmos_lvt l=20n nfin=2
N${side}in ${side}i $pin 0 0 nmos_lvt l=20n nfin=2
N${side}cp ${side}c ${side}i vdd vdd pmos_lvt l=20n nfin=2
N${side}cn ${side}c ${side}i 0 0 nmos_lvt l=20n nfin=3
N${side}bp ${side}b ${side}c vdd vdd pmos_lvt l=20n nfin=3
N${side}bn ${side}b ${side}c 0 0 nmos_lvt l=20n nfin=3
N${side}lcn 0 ${side}c 0 0 nmos_lvt l=20n nfin=5
N${side}lcp vdd ${side}c vdd vdd pmos_lvt l=20n nfin=3
N${side}lbn 0 ${side}b 0 0 nmos_lvt l=20n nfin=4
N${side}lbp vdd ${side}b vdd vdd pmos_lvt l=20n nfin=5
C${side}i ${side}i 0 {0.15f*cspread*wires}
C${side}c ${side}c 0 {0.15f*cspread*wires}
C${side}b ${side}b 0 {0.15f*cspread*wires}
EOF
  done
}

# channels and the far ends outside the slice: the neighbours' pads, termination and receivers
slice_far_ends() {
  local route=$1 termination=$2 vref=$3
  cat <<EOF2
* channels
xchdq na nv nb fa fv fb 0 chan_${route}_dq
xchdqs nt nc ft fc 0 chan_${route}_dqs

* the neighbours' pins and receivers, on their own supply
vtena tena 0 $termination
xpfa fa vdda 0 pad
xpfb fb vdda 0 pad
xtma fa tena 0 term
xtmb fb tena 0 term
vvref vref0 0 $vref
rvref vref0 vref 200
vcaln caln 0 0
xrxa fa vref caln oap oan nbias_a vdda 0 rxamp
xrxb fb vref caln obp obn nbias_a vdda 0 rxamp
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
irefa vdda irefa {20u/rspread}
xbiasa irefa nbias_a pbias_a vdda 0 bias
EOF2
}

# the slice with its codes: TERMINATION GATE DCC DLY DSK TRIM_EVEN TRIM_ODD GRID_START
# The duty detector runs on the controller clock with its chop toggling every decision.
slice_top() {
  local termination=$1 gate_code=$2 dcc_code=$3 dly_code=$4 dsk_code=$5 trim_even=$6 trim_odd=$7 grid_start=${8:-0} net
  cat <<EOF2
* the slice
xs fv ft fc vref cal term_en en cont bl32
+ gf0 gf1 gf2 gf3 gf4 dd0 dd1 dd2 dd3 dd4 dd5 dd6 dc0 dc1 dc2 df0 df1 df2 df3 df4 df5 dk0 dk1 dk2 dk3 dk4 dk5
+ te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 detclk chop up
+ qe0 qe1 qe2 qe3 wclke qo0 qo1 qo2 qo3 wclko iref vdd 0 tret slice
vtret tret 0 0
vterm term_en 0 $termination
vcal cal 0 0
vbl32 bl32 0 {vdd}
vdetclk detclk0 0 PULSE(0 {vdd} $(calc "$grid_start + $GRID / 2") 20p 20p $(calc "$GRID / 2 - 20e-12") $GRID)
vchop chop0 0 PULSE(0 {vdd} $(calc "$grid_start + $GRID") 20p 20p $(calc "$GRID - 20e-12") $(calc "2 * $GRID"))
rdetclk detclk0 detclk 50
rchop chop0 chop 50
Nupn upb up 0 0 nmos_lvt l=20n nfin=1
Nupp upb up vdd vdd pmos_lvt l=20n nfin=1
EOF2
  code_sources gf 5 "$gate_code"
  code_sources dd 7 "$dcc_code"
  code_sources df 6 $((dly_code & 63))
  code_sources dc 3 $((dly_code >> 6))
  code_sources dk 6 "$dsk_code"
  code_sources te 6 "$trim_even"
  code_sources to 6 "$trim_odd"
  echo "* gather's inputs"
  for net in qe0 qe1 qe2 qe3 wclke qo0 qo1 qo2 qo3 wclko; do
    echo "Ng${net}n g${net} ${net} 0 0 nmos_lvt l=20n nfin=2"
    echo "Ng${net}p g${net} ${net} vdd vdd pmos_lvt l=20n nfin=2"
  done
}
