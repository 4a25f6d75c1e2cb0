# Strobe path pieces for the strobe bench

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
# The dcc code pins dd0 to dd6 are left to the caller's sources, and so are the dly code pins when
# DLY_CODE is "-". With DETECTOR "clocked" the detector runs at 750 MHz and chop changes after
# every decision, otherwise clk and chop are tied low.
strobe_chain() {
  local en_rise=$1 dly_code=$2 dsk_code=$3 detector=${4:-idle}
  local k bit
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
Cwup up 0 {0.15f*cspread*wires}
Cwupb upb 0 {0.15f*cspread*wires}

* gate open from the static preamble on
ven en 0 PWL(0 0 $en_rise 0 $(calc "$en_rise + 20e-12") {vdd})
vcont cont 0 {vdd}
vbl32 bl32 0 {vdd}
vgf gf 0 0
EOF
  if [ "$detector" = clocked ]; then
    cat <<EOF

* detector clock and chop through 50 ohm
vdetclk detclk0 0 PULSE(0 {vdd} $(calc "$detector_clock / 2") 20p 20p $(calc "$detector_clock / 2 - 20e-12") $detector_clock)
vchop chop0 0 PULSE(0 {vdd} $detector_clock 20p 20p $(calc "$detector_clock - 20e-12") $(calc "2 * $detector_clock"))
rdetclk detclk0 detclk 50
rchop chop0 chop 50
EOF
  else
    printf '%s\n' "vdetclk detclk 0 0" "vchop chop 0 0"
  fi
  echo
  echo "* delay line and deskew codes"
  [ "$dly_code" = - ] || echo "0 $dly_code" | dly_code_sources
  for ((bit = 0; bit < 6; bit++)); do echo "vdk$bit dk$bit 0 ${k[bit]}"; done
  cat <<EOF

* sampler inputs at the receiver's output common mode, 50 mV apart
vop outp 0 0.455
von outn 0 0.405
EOF
}

# dly code pins from a list of "time code" pairs on standard input
# Bits 0 to 5 go to the fine pins df0 to df5 and bits 6 to 8 to the coarse pins dc0 to dc2.
dly_code_sources() {
  local time code fine="" coarse=""
  while read -r time code; do
    fine+=" $time $((code & 63))"
    coarse+=" $time $((code >> 6))"
  done
  stepped_sources df 6 "$fine"
  stepped_sources dc 3 "$coarse"
}

# dcc code pins from a list of "time code" pairs on standard input, dd0 to dd6 unless a prefix names them
dcc_code_sources() {
  local prefix=${1:-dd} time code schedule=""
  while read -r time code; do
    schedule+=" $time $code"
  done
  stepped_sources "$prefix" 7 "$schedule"
}

# sampler and demux clock loads on CK and CKB
# Each demux is a copy of its clock buffers. The six 2-fin clock gates on each buffer output are MOS
# loads of their 12 n and 12 p fins, which give CK and CKB the same edges as 24 gate copies.
strobe_loads() {
  slice_samplers 32 32 | sed '/^\* demuxes/,$d'
  local pin side stage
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
    for stage in n p; do
      echo "N${side}g${stage}p vdd ${side}$stage vdd vdd pmos_lvt l=20n nfin=12"
      echo "N${side}g${stage}n 0 ${side}$stage 0 0 nmos_lvt l=20n nfin=12"
    done
  done
}

# DRAM DQS driver inputs: static low until START, then toggling segments of "periods duty" pairs
# Edges are 20 ps long and centred on the rise and fall times.
dqs_drive() {
  local start=$1
  shift
  awk -v start="$start" -v period="$T" -v edge=20e-12 -v segments="$*" -v vdd="$vdd" '
    BEGIN {
      n = split(segments, item, " ")
      t = start
      true_points = "0 0"; complement_points = "0 " vdd
      for (i = 1; i < n; i += 2) {
        for (p = 0; p < item[i]; p++) {
          rise = t; fall = t + item[i + 1] / 100 * period
          true_points = true_points sprintf(" %.7g 0 %.7g %s %.7g %s %.7g 0", rise - edge / 2, rise + edge / 2, vdd, fall - edge / 2, vdd, fall + edge / 2)
          complement_points = complement_points sprintf(" %.7g %s %.7g 0 %.7g 0 %.7g %s", rise - edge / 2, vdd, rise + edge / 2, fall - edge / 2, fall + edge / 2, vdd)
          t += period
        }
      }
      print "vst st0 0 PWL(" true_points ")"
      print "vsc sc0 0 PWL(" complement_points ")"
    }' | fold -w 200 -s | sed '/^v/!s/^/+ /'
}

# time of the first crossing of vdd/2 by SIGNAL after FROM in a wrdata file with vector names
first_crossing() {
  local file=$1 signal=$2 from=$3
  awk -v name="$signal" -v from="$from" -v level="$half" '
    NR == 1 { for (k = 1; k <= NF; k++) if ($k == name) column = k; if (!column) exit 1; next }
    $1 < from { next }
    !started { above = ($column > level); started = 1; next }
    ($column > level) != above { print $1; found = 1; exit }
    END { exit !found }' "$file"
}

# one period of the pad waveform, from a rising zero crossing of ft - fc, as "fraction vft vfc" lines
# The last full period that ends before TO is taken.
pad_period() {
  local file=$1 to=$2 points=${3:-84}
  awk -v to="$to" -v period="$T" -v points="$points" '
    NR == 1 { for (k = 1; k <= NF; k++) { if ($k == "v(ft)") a = k; if ($k == "v(fc)") b = k }; if (!a || !b) exit 1; next }
    {
      n++; t[n] = $1; p[n] = $a; c[n] = $b
      if (n > 1 && $1 <= to && p[n - 1] - c[n - 1] < 0 && $a - $b >= 0) {
        d0 = p[n - 1] - c[n - 1]; d1 = $a - $b
        crossing[++crossings] = t[n - 1] + (t[n] - t[n - 1]) * (-d0) / (d1 - d0)
      }
    }
    END {
      if (crossings < 2) exit 1
      start = crossing[crossings - 1]
      if (crossing[crossings] - start < 0.9 * period || crossing[crossings] - start > 1.1 * period) exit 1
      k = 1
      for (j = 0; j < points; j++) {
        time = start + j * period / points
        while (k < n && t[k + 1] < time) k++
        f = (time - t[k]) / (t[k + 1] - t[k])
        printf "%.6f %.6g %.6g\n", j / points, p[k] + f * (p[k + 1] - p[k]), c[k] + f * (c[k + 1] - c[k])
      }
    }' "$file"
}

# ideal pad sources that replay one recorded period a segment: static levels until START, then
# "periods file" pairs, each file holding one period from pad_period
# They are behavioural sources, because a PWL source sets a breakpoint at every point and the
# replay's points, a few picoseconds apart, would double the time steps of the deck.
pad_sources() {
  local start=$1 static_ft=$2 static_fc=$3
  shift 3
  awk -v start="$start" -v period="$T" -v sft="$static_ft" -v sfc="$static_fc" -v segments="$*" '
    BEGIN {
      n = split(segments, item, " ")
      t = start
      ft = sprintf("0, %s, %.7g, %s", sft, start - 10e-12, sft); fc = sprintf("0, %s, %.7g, %s", sfc, start - 10e-12, sfc)
      for (i = 1; i < n; i += 2) {
        m = 0
        while ((getline line < item[i + 1]) > 0) { split(line, f, " "); m++; phase[m] = f[1]; vt[m] = f[2]; vc[m] = f[3] }
        close(item[i + 1])
        if (m == 0) { print "no period in " item[i + 1] > "/dev/stderr"; exit 1 }
        for (p = 0; p < item[i]; p++) {
          for (j = 1; j <= m; j++) {
            ft = ft sprintf(", %.7g, %.5g", t + phase[j] * period, vt[j])
            fc = fc sprintf(", %.7g, %.5g", t + phase[j] * period, vc[j])
          }
          t += period
        }
      }
      ft = ft sprintf(", %.7g, %.5g", t, vt[1]); fc = fc sprintf(", %.7g, %.5g", t, vc[1])
      print "Bpadt ft 0 V=pwl(time, " ft ")"
      print "Bpadc fc 0 V=pwl(time, " fc ")"
    }' | fold -w 200 -s | sed '/^Bpad/!s/^/+ /'
}

# BSIM-CMG instances in a deck, subcircuits expanded from the netlist
count_instances() {
  cat "$SIGNOFF_NETLIST" "$1" | awk '
    { $0 = tolower($0) }
    /^\.subckt/ { cell = $2; next }
    /^\.ends/ { cell = ""; next }
    /^n/ { if (cell != "") own[cell]++; else top++; next }
    /^x/ {
      last = ""
      for (k = NF; k > 1; k--) if ($k !~ /=/) { last = $k; break }
      if (cell != "") { child[cell] = child[cell] " " last } else { used[++uses] = last }
    }
    function total(name,   list, k, n, sum) {
      if (name in memo) return memo[name]
      sum = own[name]
      n = split(child[name], list, " ")
      for (k = 1; k <= n; k++) sum += total(list[k])
      return memo[name] = sum
    }
    END { sum = top; for (k = 1; k <= uses; k++) sum += total(used[k]); print sum }'
}
