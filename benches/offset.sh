#!/bin/bash
# Offset bench: sampler offset after trim over fixed mismatch seeds
set -euo pipefail
source benches/lib/common.sh
source benches/lib/slice.sh
source benches/lib/offset_trim.sh

seeds=16
wires=1
sigma_mv=15
while [ $# -gt 0 ]; do
  case $1 in
    --seeds) seeds=$2; shift 2 ;;
    --wires) wires=$2; shift 2 ;;
    *) fail "unknown option $1" ;;
  esac
done
(( seeds >= 1 )) || fail "no seeds to run"

# decision schedule in strobe periods from the first CK rise at t0
# Even samplers decide on CK rises (t0 + k T) and odd ones on CKB rises half a period later.
# Decisions 0 to 5 run the trim one code bit at a time, as the logic does, and 6 to 10 search the
# input at the trimmed code. The ruler copy searches its even sampler's input at code 8 over
# decisions 0 to 5 and at code 56 over 6 to 10, which gives the trim step.
t0=250e-12
after_first=6
after_last=10
ruler_low=8
ruler_high=56
stop=$(calc "$t0 + ($after_last + 0.5) * $T + 90e-12")

# DC levels at the victim's far pad, for Vref
say "DC levels for Vref"
{
  echo "* offset bench DC levels, $SIGNOFF_CORNER"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  channel_files long
  echo ".param wires=$wires"
  slice_supplies
  printf '%s\n' "vsv dv0 0 0" "vsa da0 0 0" "vsb db0 0 0" "voed oedq 0 {vdd}"
  slice_dram_dq
  slice_channel_dq long '{vdd}'
  cat <<EOF
.control
op
print v(fv)
print v(nbias)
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
vnbias=$(awk '/^v\(nbias\) = / { print $3; exit }' "$run/dc.log")
[ -n "$vnbias" ] || fail "no nbias level in dc.log"
say "DC levels $vlow V and $vhigh V, Vref $vref V, nbias $vnbias V"

# one copy of the victim's receive path under the slice's instance names
# The copy keeps the pad, termination, receiver and both samplers, each sampler with the demux input
# stage as its load. Its ports bring out the receiver outputs for the test current.
cat > "$run/copy.sp" <<'EOF'
.subckt offset_copy pad tena vref cal ck ckb run nbias outp outn qe qo
+ te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 vdd vss
xpad pad vdd vss pad
xterm pad tena vss term
xrx pad vref cal outp outn nbias vdd vss rxamp
xsme outp outn ck run qe te0 te1 te2 te3 te4 te5 nbias vdd vss sampler
xsmo outp outn ckb run qo to0 to1 to2 to3 to4 to5 nbias vdd vss sampler
Nlqen dqe qe vss vss nmos_lvt l=20n nfin=1
Nlqep dqe qe vdd vdd pmos_lvt l=20n nfin=1
Nlqon dqo qo vss vss nmos_lvt l=20n nfin=1
Nlqop dqo qo vdd vdd pmos_lvt l=20n nfin=1
Cwoutp outp vss {0.15f*cspread*wires}
Cwoutn outn vss {0.15f*cspread*wires}
Cwqe qe vss {0.15f*cspread*wires}
Cwqo qo vss {0.15f*cspread*wires}
Cwdqe dqe vss {0.15f*cspread*wires}
Cwdqo dqo vss {0.15f*cspread*wires}
.ends offset_copy
EOF

# flatten one copy a seed with its own threshold offsets, and the ruler with the next seed
# The ruler is drawn too, because a copy without mismatch starts its latches at the metastable point,
# where ngspice finds no operating point.
say "drawing mismatch for seeds 1 to $seeds and ruler seed $((seeds + 1)), sigma $sigma_mv mV / sqrt(nfin)"
: > "$run/copies.sp"
: > "$run/mismatch.log"
for ((s = 1; s <= seeds + 1; s++)); do
  "$bin/tisdq-mismatch" --top offset_copy --seed "$s" --name "copy_s$s" --sigma-mv "$sigma_mv" \
    --list "$run/mismatch_s$s.txt" "$SIGNOFF_NETLIST" "$run/copy.sp" >> "$run/copies.sp" 2>> "$run/mismatch.log" \
    || { cat "$run/mismatch.log" >&2; fail "tisdq-mismatch failed on seed $s"; }
done

# one copy's clocks, references and instance
copy_instance() {
  local s=$1 cell=$2
  cat <<EOF
rck_$s ck0 ck_$s 100
rckb_$s ckb0 ckb_$s 100
cwck_$s ck_$s 0 {4f*cspread*wires}
cwckb_$s ckb_$s 0 {4f*cspread*wires}
rvref_$s vref0 vref_$s 200
rcal_$s cal0 cal_$s 1k
rrun_$s run0 run_$s 1k
cwrun_$s run_$s 0 {0.15f*cspread*wires}
xc$s pad_$s tena vref_$s cal_$s ck_$s ckb_$s run_$s nbias outp_$s outn_$s qe_$s qo_$s
+ te0_$s te1_$s te2_$s te3_$s te4_$s te5_$s to0_$s to1_$s to2_$s to3_$s to4_$s to5_$s vdd 0 $cell
EOF
}

# operating point of copy 1 with the levels at t = 0, as the start of every copy
# ngspice finds no operating point for the whole deck at some seed counts, because every sampler's
# latch starts near its metastable point, so the transient starts from these levels instead (uic).
say "operating point of one copy"
{
  echo "* offset bench start levels, $SIGNOFF_CORNER"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  echo ".include \"copies.sp\""
  echo ".param wires=$wires"
  cat <<EOF
.nodeset v(iref)=$vnbias v(nbias)=$vnbias
vsup vdd 0 {vdd}
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd 0 bias
vck ck0 0 0
vckb ckb0 0 {vdd}
vvref vref0 0 $vref
vtena tena 0 {vdd}
vcal cal0 0 {vdd}
vrun run0 0 0
EOF
  copy_instance 1 copy_s1
  code_sources te 6 32 | sed 's/^\(vte[0-5]\) \(te[0-5]\) /\1_1 \2_1 /'
  code_sources to 6 32 | sed 's/^\(vto[0-5]\) \(to[0-5]\) /\1_1 \2_1 /'
  cat <<EOF
.control
op
print all
.endc
.end
EOF
} > "$run/start.sp"
spice start.sp
start_levels() {
  local copy=$1
  awk -v c="$copy" '$2 == "=" && $1 !~ /#/ && ($1 ~ /^xc1\./ || $1 ~ /_1$/) {
    name = $1; sub(/^xc1\./, "xc" c ".", name); sub(/_1$/, "_" c, name)
    printf ".ic v(%s)=%s\n", name, $3 }' "$run/start.log"
}
[ -n "$(start_levels 1)" ] || fail "no start levels in start.log"

# trim and input search for one sampler
# The input search moves 8 mV, 4, 2 and 1 against q after decisions 6 to 9 and reaches 15 mV. An
# offset it cannot bracket is reported as that bound, which lies above the 10 mV limit.
sampler_logic() {
  local s=$1 side=$2 q=$3 pins=$4
  local idx="v(idx$side)" up="(v($q) > vdd/2)"
  trim_search "cd$side$s" "$side" "$q"
  state "sr$side$s" "$side" 0 "$idx > $after_first && $idx < $after_last ? ($up ? -1 : 1) * 8m / pow(2, floor($idx - $after_first)) : 0"
  code_pins "cd$side$s" "$pins" "$s"
}

# test current into the receiver outputs, the even sampler's search around CK rises and the odd one's
# around CKB rises, switched 30 ps after each rise and filtered to a 10 ps edge
# With about 1k at each receiver output, one volt of search moves the sampler input by about one volt.
test_current() {
  local s=$1
  cat <<EOF
Bsel$s sel$s 0 V={v(phasee) > 0.18 && v(phasee) < 0.68 ? v(sro$s) : v(sre$s)}
Rsel$s sel$s self$s 1k
Csel$s self$s 0 10f
Binjp$s 0 outp_$s I={v(self$s)/2000}
Binjn$s outn_$s 0 I={v(self$s)/2000}
EOF
}

# deck
say "writing the offset deck, $seeds copies and a ruler"
{
  cat <<EOF
* offset bench, $seeds seeds, long mode, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "copy.sp"
.include "copies.sp"
.param wires=$wires
.option klu method=gear
.ic v(iref)=$(awk '$1 == "iref" { print $3 }' "$run/start.log") v(nbias)=$(awk '$1 == "nbias" { print $3 }' "$run/start.log")
.ic v(pbias)=$(awk '$1 == "pbias" { print $3 }' "$run/start.log") v(xbias.pd)=$(awk '$1 == "xbias.pd" { print $3 }' "$run/start.log")

* supplies and bias
vsup vdd 0 {vdd}
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd 0 bias

* strobe, 15 ps edges, first CK rise at t0
vck ck0 0 pulse(0 {vdd} $(calc "$t0 - 7.5e-12") 15p 15p $(calc "$T / 2 - 15e-12") $T)
vckb ckb0 0 pulse({vdd} 0 $(calc "$t0 - 7.5e-12") 15p 15p $(calc "$T / 2 - 15e-12") $T)

* bench Vref, termination on, cal high, run high one period before t0
vvref vref0 0 $vref
vtena tena 0 {vdd}
vcal cal0 0 {vdd}
vrun run0 0 pwl(0 0 $(calc "$t0 - $T") 0 $(calc "$t0 - $T + 20e-12") {vdd})

* logic windows after each rise
$(trim_windows)

* ruler copy, seed $((seeds + 1)), even sampler at codes $ruler_low and $ruler_high, odd one idle at 32
* Its input search starts 72 mV below zero at code $ruler_low and 72 mV above at code $ruler_high,
* the trip points of a 3 mV step, and moves 32 mV, 16, 8, 4 and 2 against q at the first code and
* 32 mV, 16, 8 and 4 at the second.
$(copy_instance r "copy_s$((seeds + 1))")
$(start_levels r)
Bcder cder 0 V={time < $t0 + 5*$T + 80p ? $ruler_low : $ruler_high}
$(code_pins cder te r)
$(state srer e -72m "v(idxe) < 5 ? (v(qe_r) > vdd/2 ? -1 : 1) * 32m / pow(2, floor(v(idxe))) : (v(idxe) < 6 ? 72m - v(hsrer) : (v(idxe) < 10 ? (v(qe_r) > vdd/2 ? -1 : 1) * 32m / pow(2, floor(v(idxe) - 6)) : 0))")
EOF
  for ((k = 0; k < 6; k++)); do
    echo "vto${k}_r to${k}_r 0 $(( (32 >> k) & 1 ? 1 : 0 ))"
  done | sed "s/ 1\$/ {vdd}/"
  echo "Bsror sror 0 V=0"
  test_current r
  for ((s = 1; s <= seeds; s++)); do
    echo
    echo "* seed $s"
    copy_instance "$s" "copy_s$s"
    start_levels "$s"
    sampler_logic "$s" e "qe_$s" "te"
    sampler_logic "$s" o "qo_$s" "to"
    test_current "$s"
  done

  # probes for tisdq-offset
  probes="v(ck_1) v(ckb_1) vdr v(qe_r) v(cder)"
  for ((s = 1; s <= seeds; s++)); do
    probes="$probes vd$s v(qe_$s) v(qo_$s) v(cde$s) v(cdo$s)"
  done
  cat <<EOF

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p $stop 0 1p uic
let last = time[length(time)-1]
echo tran-end \$&last $stop
let vdr = v(outp_r) - v(outn_r)
EOF
  for ((s = 1; s <= seeds; s++)); do
    echo "let vd$s = v(outp_$s) - v(outn_$s)"
  done
  cat <<EOF
wrdata offset.txt $probes
.endc
.end
EOF
} > "$run/offset.sp"

# size before running: BSIM-CMG instances times simulated ns times 0.04 CPU s at a 1 ps step
instances=$(( $(grep -c '^n\.' "$run/copies.sp") + 4 ))
say "about $instances transistors for $(calc "$stop * 1e9") ns, about $(calc "$instances * $stop * 1e9 * 0.04") CPU s at a 1 ps step"
spice offset.sp

# trip points and figures
{
  echo "# seed side clock q input code"
  for ((s = 1; s <= seeds; s++)); do
    echo "$s even v(ck_1) v(qe_$s) vd$s v(cde$s)"
    echo "$s odd v(ckb_1) v(qo_$s) vd$s v(cdo$s)"
  done
} > "$run/samplers.txt"
window() { echo "$(calc "$t0 + ($1 - 0.25) * $T"):$(calc "$t0 + ($2 + 0.75) * $T")"; }
"$bin/tisdq-offset" "$run/offset.txt" "$run/samplers.txt" --prefix sch_ --table "$run/offset_table.txt" \
  --trim "$(window 0 $((after_first - 1)))" --after "$(window $after_first $after_last)" \
  --ruler "v(ck_1),v(qe_r),vdr" --ruler-low "$(window 0 5)" --ruler-high "$(window 6 10)" \
  --ruler-codes "$ruler_low:$ruler_high" > "$run/offset.fig" || fail "offset measurement failed"
say "offsets in mV at the sampler input, before trim (computed from the code and the ruler step) and after trim ($run/offset_table.txt):"
cat "$run/offset_table.txt" >&2
cat "$run/offset.fig"
echo "cpu_s = $(cpu_seconds)"
