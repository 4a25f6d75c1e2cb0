#!/bin/bash
# Delay bench
set -euo pipefail
source benches/lib/common.sh

wires=1
while [ $# -gt 0 ]; do
  case $1 in
    --wires) wires=$2; shift 2 ;;
    *) fail "unknown option $1" ;;
  esac
done

T=166.667e-12
# The first measured input edge follows 16 periods that settle the DAC bias from its start at 0 V.
# The source edge is centred 60 ps after each period start and the two inverters add about 15 ps.
first_edge=$(calc "75e-12 + 16 * $T")
estimate_hold=5
# The dly codes act between the tap buffers and the output, about 0.45 T at ss. A change lies midway
# between two such passages, so it has about a quarter period of margin on either side.
dly_passage=75e-12
# ckgen copies: nominal and seeds 1 to 8 at the offset bench's mismatch sigma, seven periods
ckgen_seeds=8
ckgen_sigma_mv=15
ckgen_stop=1.2e-9

# run one deck, hand its final log to the command output and check its end time
# A deck that stops on "timestep too small" runs once more at half the step. Only the log of the
# last run is printed, so signoff judges the run whose figures are used.
run_deck() {
  local deck=$1 log=${1%.sp}.log status=0 last stop
  say "ngspice $deck"
  (cd "$run" && ngspice -b "$deck" > "$log" 2>&1) || status=$?
  if grep -q 'Timestep too small' "$run/$log" && grep -q '^tran 1p ' "$run/$deck"; then
    say "timestep too small in $deck, running it again at a 0.5 ps maximum step"
    mv "$run/$log" "$run/${log%.log}.step1p.log"
    sed -i 's/^tran 1p \([^ ]*\) 0 1p uic/tran 0.5p \1 0 0.5p uic/' "$run/$deck"
    status=0
    (cd "$run" && ngspice -b "$deck" > "$log" 2>&1) || status=$?
  fi
  echo "--- $deck log ---" >&2
  cat "$run/$log" >&2
  echo "--- end of $deck log ---" >&2
  [ "$status" = 0 ] || fail "ngspice exited with status $status on $deck"
  grep -q '^tran ' "$run/$deck" || return 0

  # A missing or non-numeric end time fails like a short run.
  read -r last stop < <(awk '$1 == "tran-end" { print $2, $3 }' "$run/$log" | tail -1) || true
  [[ ${last:-} =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ && ${stop:-} =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]] \
    || fail "$deck printed no numeric end time"
  awk -v l="$last" -v s="$stop" 'BEGIN { exit !(s > 0 && l >= s * (1 - 1e-6)) }' \
    || fail "$deck stopped at $last s before its end at $stop s"
}

deck_head() {
  cat <<EOF
* tisdq delay, $1, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param wires=$wires

* supplies and bias
vsup vdd 0 {vdd}
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd 0 bias

* 6 GHz strobe with 20 ps edges through two kit inverters
vsrc src 0 PULSE(0 {vdd} 50p 20p 20p $(calc "$T / 2 - 20e-12") $T)
Nsrc1n srcb src 0 0 nmos_lvt l=20n nfin=4
Nsrc1p srcb src vdd vdd pmos_lvt l=20n nfin=4
Nsrc2n in srcb 0 0 nmos_lvt l=20n nfin=4
Nsrc2p in srcb vdd vdd pmos_lvt l=20n nfin=4
Cwsrc in 0 {0.15f*cspread*wires}
EOF
}

# dly with the two input stages of dist as its load
dly_block() {
  cat <<EOF
xdly in out dc0 dc1 dc2 df0 df1 df2 df3 df4 df5 nbias pbias vdd 0 dly
Cwout out 0 {0.15f*cspread*wires}
Nd1n d1 out 0 0 nmos_lvt l=20n nfin=4
Nd1p d1 out vdd vdd pmos_lvt l=20n nfin=6
Nd2n d2 d1 0 0 nmos_lvt l=20n nfin=12
Nd2p d2 d1 vdd vdd pmos_lvt l=20n nfin=16
Cwd1 d1 0 {0.15f*cspread*wires}
Cwd2 d2 0 {4f*cspread*wires}
EOF
}

# dsk with ckgen as its load, and the sampler and demux clock pins as capacitors
# Each pin carries about 1.5 fF of gate (a sampler tail and reset devices, a demux clock buffer).
dsk_block() {
  cat <<EOF
xdsk in out dk0 dk1 dk2 dk3 dk4 dk5 vdd 0 dsk
Cwout out 0 {0.15f*cspread*wires}
xckg out ck ckb vdd 0 ckgen
Cck ck 0 {1.5f*cspread}
Cckb ckb 0 {1.5f*cspread}
Cwck ck 0 {0.15f*cspread*wires}
Cwckb ckb 0 {0.15f*cspread*wires}
EOF
}

# transient from the supply and bias levels, since the path has no operating point at ff
deck_tail() {
  local stop=$1 file=$2
  cat <<EOF
.ic v(vdd)=$vdd$bias_ic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p $stop 0 1p uic
let last = time[length(time)-1]
echo tran-end \$&last $stop
wrdata $file v(in) v(out)
.endc
.end
EOF
}

# schedule, code sources and transient for one block
# usage: sweep_deck NAME BLOCK SCHEDULE PINS...  with PINS as "pin width shift"
sweep_deck() {
  local name=$1 block=$2 schedule=$3 stop pin width shift
  shift 3
  stop=$(awk '!/^#/ { t = $4 } END { printf "%.6g", t + 3 * '"$T"' }' "$schedule")
  {
    deck_head "$name"
    "$block"
    while [ $# -gt 0 ]; do
      read -r pin width shift <<< "$1"
      "$bin/tisdq-stim" codes --schedule "$schedule" --pin "$pin" --width "$width" --shift "$shift" --rise 20p
      shift
    done
    deck_tail "$stop" "$name.txt"
  } > "$run/$name.sp"
}

cpu0=$(cpu_seconds)

# bias rails at this corner, from the bias block alone
cat > "$run/bias.sp" <<EOF
* tisdq delay, bias rails, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param wires=$wires
vsup vdd 0 {vdd}
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd 0 bias
.control
op
print v(iref) v(nbias) v(xbias.pd) v(pbias)
.endc
.end
EOF
run_deck bias.sp
bias_ic=$(awk '/^v\(/ && NF == 3 && $3 ~ /^[-0-9.eE+]+$/ { printf " %s=%s", $1, $3 }' "$run/bias.log")
[ "$(wc -w <<< "$bias_ic")" = 4 ] || fail "no bias levels in bias.log"
say "bias levels$bias_ic"

# dly delay estimates at the tap codes and code 511, five periods a code
# The same deck gives the duty shift of dly at these codes, because both edges of the measured
# period pass with the code settled.
"$bin/tisdq-stim" schedule --first 0 --last 511 --step 64 --period "$T" --first-edge "$first_edge" \
  --hold "$estimate_hold" --measure 2 --out "$run/dly_taps.schedule"
sweep_deck dly_taps dly_block "$run/dly_taps.schedule" "df 6 0" "dc 3 6"
run_deck dly_taps.sp
"$bin/tisdq-meas" sweep "$run/dly_taps.txt" "v(in)" "v(out)" --level "$half" --period "$T" \
  --schedule "$run/dly_taps.schedule" --table "$run/dly_taps.table" --prefix taps_ > "$run/dly_taps.fig"
"$bin/tisdq-meas" sweep "$run/dly_taps.txt" "v(in)" "v(out)" --level "$half" --period "$T" --edge fall \
  --shift "$(calc "$T / 2")" --schedule "$run/dly_taps.schedule" --table "$run/dly_taps_fall.table" \
  --prefix taps_fall_ > "$run/dly_taps_fall.fig"
"$bin/tisdq-meas" duty-change "$run/dly_taps.table" "$run/dly_taps_fall.table" --period "$T" \
  --prefix dly_taps_ > "$run/dly_duty.fig"

# dly sweep over every code, one period a code, rising edges
# Without a delay at every tap code there is no schedule, and the dly rows get no value.
if [ "$(figure taps_lost "$run/dly_taps.fig")" = 0 ]; then
  "$bin/tisdq-stim" schedule --first 0 --last 511 --period "$T" --first-edge "$first_edge" \
    --passage "$dly_passage" --estimate "$run/dly_taps.table" --out "$run/dly.schedule"
  sweep_deck dly dly_block "$run/dly.schedule" "df 6 0" "dc 3 6"
  run_deck dly.sp
  "$bin/tisdq-meas" sweep "$run/dly.txt" "v(in)" "v(out)" --level "$half" --period "$T" \
    --schedule "$run/dly.schedule" --table "$run/dly.table" --prefix sch_dly_ > "$run/dly.fig"
else
  say "dly passes no strobe at a tap code, so its sweep is not run"
  printf 'sch_dly_range_ps = nan\nsch_dly_step_max_ps = nan\nsch_dly_nonmonotonic = nan\n' > "$run/dly.fig"
fi
cpu1=$(cpu_seconds)

# dsk delay estimates at codes 0, 32 and 63
"$bin/tisdq-stim" schedule --first 0 --last 63 --step 32 --period "$T" --first-edge "$first_edge" \
  --hold "$estimate_hold" --measure 2 --out "$run/dsk_ends.schedule"
sweep_deck dsk_ends dsk_block "$run/dsk_ends.schedule" "dk 6 0"
run_deck dsk_ends.sp
"$bin/tisdq-meas" sweep "$run/dsk_ends.txt" "v(in)" "v(out)" --level "$half" --period "$T" \
  --schedule "$run/dsk_ends.schedule" --table "$run/dsk_ends.table" --prefix ends_ > "$run/dsk_ends.fig"

# dsk sweep, every code twice at one period a code, first for the rising and then for the falling edges
# The dsk code acts on the whole block, so a change lies midway between the output edge of one
# code and the input edge of the next. If an end code is lost the changes sit half a period
# before each edge, and the lost codes fail their rows.
if [ "$(figure ends_lost "$run/dsk_ends.fig")" = 0 ]; then
  dsk_estimate=(--passage-delay --estimate "$run/dsk_ends.table")
else
  say "dsk passes no strobe at an end code, so its sweep runs without estimates"
  dsk_estimate=(--passage "$(calc "$T / 2")")
fi
"$bin/tisdq-stim" schedule --first 0 --last 63 --period "$T" --first-edge "$first_edge" --passes 2 \
  --pass-shift "$(calc "$T / 2")" "${dsk_estimate[@]}" --out "$run/dsk.schedule"
sweep_deck dsk dsk_block "$run/dsk.schedule" "dk 6 0"
run_deck dsk.sp
"$bin/tisdq-meas" sweep "$run/dsk.txt" "v(in)" "v(out)" --level "$half" --period "$T" \
  --schedule "$run/dsk.schedule" --table "$run/dsk.table" --prefix sch_dsk_ > "$run/dsk.fig"
"$bin/tisdq-meas" sweep "$run/dsk.txt" "v(in)" "v(out)" --level "$half" --period "$T" --edge fall --pass 1 \
  --schedule "$run/dsk.schedule" --table "$run/dsk_fall.table" --prefix dsk_fall_ > "$run/dsk_fall.fig"
"$bin/tisdq-meas" duty-change "$run/dsk.table" "$run/dsk_fall.table" --period "$T" --prefix dsk_ > "$run/dsk_duty.fig"
cpu2=$(cpu_seconds)

# ckgen CK to CKB skew, nominal and mismatch seeds 1 to 8
# Every copy has its own two-inverter driver from the ideal strobe, so the copies do not load each other.
say "ckgen skew, nominal and seeds 1 to $ckgen_seeds, sigma $ckgen_sigma_mv mV / sqrt(nfin)"
: > "$run/ckgen_copies.sp"
for ((s = 1; s <= ckgen_seeds; s++)); do
  "$bin/tisdq-mismatch" --top ckgen --seed "$s" --name "ckgen_s$s" --sigma-mv "$ckgen_sigma_mv" \
    "$SIGNOFF_NETLIST" >> "$run/ckgen_copies.sp" 2>> "$run/ckgen_mismatch.log" \
    || { cat "$run/ckgen_mismatch.log" >&2; fail "tisdq-mismatch failed on ckgen seed $s"; }
done
ckgen_names=(nom)
for ((s = 1; s <= ckgen_seeds; s++)); do ckgen_names+=("s$s"); done
{
  cat <<EOF
* tisdq delay, ckgen skew, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$run/ckgen_copies.sp"
.param wires=$wires
vsup vdd 0 {vdd}
vsrc src 0 PULSE(0 {vdd} 50p 20p 20p $(calc "$T / 2 - 20e-12") $T)
EOF
  for name in "${ckgen_names[@]}"; do
    cell=ckgen; [ "$name" = nom ] || cell=ckgen_$name
    cat <<EOF
Nd1n_$name d1_$name src 0 0 nmos_lvt l=20n nfin=2
Nd1p_$name d1_$name src vdd vdd pmos_lvt l=20n nfin=3
Nd2n_$name in_$name d1_$name 0 0 nmos_lvt l=20n nfin=3
Nd2p_$name in_$name d1_$name vdd vdd pmos_lvt l=20n nfin=4
Cwin_$name in_$name 0 {0.15f*cspread*wires}
x_$name in_$name ck_$name ckb_$name vdd 0 $cell
Cck_$name ck_$name 0 {1.5f*cspread}
Cckb_$name ckb_$name 0 {1.5f*cspread}
Cwck_$name ck_$name 0 {0.15f*cspread*wires}
Cwckb_$name ckb_$name 0 {0.15f*cspread*wires}
EOF
  done
  cat <<EOF
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.5p $ckgen_stop 0 0.5p
let last = time[length(time)-1]
echo tran-end \$&last $ckgen_stop
wrdata ckgen.txt $(for name in "${ckgen_names[@]}"; do printf 'v(ck_%s) v(ckb_%s) ' "$name" "$name"; done)
.endc
.end
EOF
} > "$run/ckgen.sp"
run_deck ckgen.sp
: > "$run/ckgen.fig"
for name in "${ckgen_names[@]}"; do
  "$bin/tisdq-meas" duty2 "$run/ckgen.txt" "v(ck_$name)" "v(ckb_$name)" --level "$half" --from 0.5e-9 \
    --prefix "ckgen_${name}_" >> "$run/ckgen.fig" || fail "no CK to CKB skew for ckgen copy $name"
done
cpu3=$(cpu_seconds)

# figures
cat "$run/dly.fig"
awk '$1 ~ /^taps_(range_ps|first_delay_ps)$/ { sub(/^taps_/, "dly_taps_"); print }' "$run/dly_taps.fig"
echo "sch_dly_taps_duty_change_pct = $(figure dly_taps_duty_change_pct "$run/dly_duty.fig")"
grep -E '^dly_taps_duty_shift_(low|high)_pct = ' "$run/dly_duty.fig"
cat "$run/dsk.fig"
grep -E '^dsk_fall_(kept_range_ps|lost) = ' "$run/dsk_fall.fig"
echo "sch_dsk_duty_change_pct = $(figure dsk_duty_change_pct "$run/dsk_duty.fig")"
grep -E '^dsk_duty_shift_(low|high)_pct = ' "$run/dsk_duty.fig"
awk -v copies="$((ckgen_seeds + 1))" '$1 ~ /^ckgen_.*_skew_worst_ps$/ { if ($3 > worst) worst = $3; n++ }
  END { if (n != copies) exit 1; printf "sch_ckgen_skew_ps = %.3f\n", worst }' "$run/ckgen.fig" \
  || fail "ckgen skew missing for some copy"
echo "sch_ckgen_skew_nominal_ps = $(figure ckgen_nom_skew_worst_ps "$run/ckgen.fig")"
echo "cpu_dly_s = $(calc "$cpu1 - $cpu0")"
echo "cpu_dsk_s = $(calc "$cpu2 - $cpu1")"
echo "cpu_ckgen_s = $(calc "$cpu3 - $cpu2")"
echo "cpu_s = $(cpu_seconds)"
