# Strobe path pieces for the strobe bench
# Sourced after common.sh and slice.sh. Each function writes deck lines to stdout.

# DQS drivers, long DQS channel, controller pads and termination on
strobe_dqs_channel() {
  local file=$root/build/channels/chan_long_dqs.sp
  [ -f "$file" ] || fail "missing channel $file (run make channels)"
  cat <<EOF
.include "$file"

* DRAM DQS drivers and pads
rst st0 dt 100
rsc sc0 dc 100
xdrt dt oedqs nt vddq 0 drv40
xdrc dc oedqs nc vddq 0 drv40
xpnt nt vddq 0 pad
xpnc nc vddq 0 pad

* DQS pair
xchdqs nt nc ft fc 0 chan_long_dqs

* controller pads and termination
xpft ft vdd 0 pad
xpfc fc vdd 0 pad
vten ten 0 {vdd}
xtmt ft ten tst term
xtmc fc ten tsc term
vtst tst 0 0
vtsc tsc 0 0
EOF
}

# strobe path from rxdqs to dutydet, gate held open for a continuous read
# The dcc code pins dd0 to dd6 are left to the caller's sources.
strobe_chain() {
  local en_rise=$1 dly_code=$2 dsk_code=$3
  local c k
  read -r -a c <<< "$(levels "$dly_code" 9)"
  read -r -a k <<< "$(levels "$dsk_code" 6)"
  cat <<EOF
* strobe path
xrxs ft fc dqs nbias vdd 0 rxdqs
xgate dqs en cont gf gf gf gf gf bl32 gout run nbias vdd 0 gate
xdcc gout dout dd0 dd1 dd2 dd3 dd4 dd5 dd6 nbias pbias vdd 0 dcc
xdly dout yout dc0 dc1 dc2 df0 df1 df2 df3 df4 df5 nbias pbias vdd 0 dly
xdist yout sout vdd 0 dist
xdsk sout kout dk0 dk1 dk2 dk3 dk4 dk5 vdd 0 dsk
xckg kout ck ckb vdd 0 ckgen
xdet ck ckb detclk chop up vdd 0 dutydet
Nupn upb up 0 0 nmos_lvt l=20n nfin=1
Nupp upb up vdd vdd pmos_lvt l=20n nfin=1

* gate open from the static preamble on, detector idle
ven en 0 PWL(0 0 $en_rise 0 $(calc "$en_rise + 20e-12") {vdd})
vcont cont 0 {vdd}
vbl32 bl32 0 {vdd}
vgf gf 0 0
vdetclk detclk 0 0
vchop chop 0 0

* delay line and deskew codes
vdf0 df0 0 ${c[0]}
vdf1 df1 0 ${c[1]}
vdf2 df2 0 ${c[2]}
vdf3 df3 0 ${c[3]}
vdf4 df4 0 ${c[4]}
vdf5 df5 0 ${c[5]}
vdc0 dc0 0 ${c[6]}
vdc1 dc1 0 ${c[7]}
vdc2 dc2 0 ${c[8]}
vdk0 dk0 0 ${k[0]}
vdk1 dk1 0 ${k[1]}
vdk2 dk2 0 ${k[2]}
vdk3 dk3 0 ${k[3]}
vdk4 dk4 0 ${k[4]}
vdk5 dk5 0 ${k[5]}

* sampler inputs at the receiver's output common mode, 50 mV apart
vop outp 0 0.455
von outn 0 0.405
EOF
}

# dcc code pins from PWL sources: a list of "time code" pairs, 20 ps edges
dcc_code_sources() {
  local -a times=() codes=()
  local time code bit points previous k
  while read -r time code; do
    times+=("$time")
    codes+=("$code")
  done
  for ((bit = 0; bit < 7; bit++)); do
    previous=$(( (codes[0] >> bit) & 1 ))
    points="0 $(bit_level "$previous")"
    for ((k = 1; k < ${#times[@]}; k++)); do
      code=$(( (codes[k] >> bit) & 1 ))
      if (( code != previous )); then
        points="$points ${times[k]} $(bit_level "$previous") $(calc "${times[k]} + 20e-12") $(bit_level "$code")"
        previous=$code
      fi
    done
    echo "vdd$bit dd$bit 0 PWL($points)"
  done
}

bit_level() { if (( $1 )); then echo "$vdd"; else echo 0; fi; }

# sampler and demux clock loads on CK and CKB
# Each demux is replaced by a copy of its clock buffers loaded with the 24 clock gates they drive.
# The pin sees the same gates, and the decks run about a quarter faster without the flops.
strobe_loads() {
  slice_samplers 32 32 | sed '/^\* demuxes/,$d'
  local pin side k
  for pin in ck ckb; do
    if [ "$pin" = ck ]; then side=ldme; else side=ldmo; fi
    cat <<EOF2
* demux clock input copy on $pin
N${side}1p ${side}n $pin vdd vdd pmos_lvt l=20n nfin=2
N${side}1n ${side}n $pin 0 0 nmos_lvt l=20n nfin=2
N${side}2p ${side}p ${side}n vdd vdd pmos_lvt l=20n nfin=2
N${side}2n ${side}p ${side}n 0 0 nmos_lvt l=20n nfin=2
C${side}n ${side}n 0 {0.15f*cspread*wires}
C${side}p ${side}p 0 {0.15f*cspread*wires}
EOF2
    for ((k = 1; k <= 6; k++)); do
      echo "N${side}a${k}p ${side}a$k ${side}n vdd vdd pmos_lvt l=20n nfin=2"
      echo "N${side}a${k}n ${side}a$k ${side}n 0 0 nmos_lvt l=20n nfin=2"
      echo "N${side}b${k}p ${side}b$k ${side}p vdd vdd pmos_lvt l=20n nfin=2"
      echo "N${side}b${k}n ${side}b$k ${side}p 0 0 nmos_lvt l=20n nfin=2"
    done
  done
}
