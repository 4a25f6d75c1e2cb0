#!/bin/bash
# Delay bench: dly and dsk code sweeps in the strobe path
set -euo pipefail
source benches/lib/common.sh
source benches/lib/slice.sh

wires=1
while [ $# -gt 0 ]; do
  case $1 in
    --wires) wires=$2; shift 2 ;;
    *) fail "unknown option $1" ;;
  esac
done

# strobe timing
# The output edges taken for a code lie in the last 300 ps of its hold. The first of them met the
# new code at the early mux (dly) or the first loaded stage (dsk) even at ss, and the last has left
# the block before the next change.
start=50e-12
lead_periods=12
window=300e-12
dsk_fixed=32
dly_fixed=256

# dly codes and holds in periods: every blend of tap 0, both sides of each tap boundary, the last code
# Codes after a jump in the list are held for six periods, because every DAC cell and mux changes
# at once and the delay at ss takes about three periods to settle.
dly_list() {
  local code
  for code in $(seq 0 64); do echo "$code 3"; done
  for ((c = 2; c < 8; c++)); do echo "$((64 * c - 1)) 6"; echo "$((64 * c)) 6"; done
  echo "511 6"
}
dsk_list() { local code; for code in $(seq 0 63); do echo "$code 3"; done; }

# code schedule, "code hold" lines in and "code change_time hold" lines out
# Each code is applied a quarter period after a source rise.
schedule() {
  awk -v t="$(calc "$start + $lead_periods * $T + $T / 4")" -v period="$T" \
    '{ printf "%d %.6g %d\n", $1, t, $2; t += $2 * period }'
}

deck_head() {
  cat <<EOF
* tisdq delay, $1 sweep, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param wires=$wires
EOF
}

# code pins from PWL sources with 20 ps edges, from a schedule
# usage: code_sources NAME WIDTH SHIFT SCHEDULE, pin NAME<bit> carries code bit SHIFT + bit
code_sources() {
  local name=$1 width=$2 shift=$3 file=$4
  local -a codes=() times=()
  local code time hold bit k level previous points
  while read -r code time hold; do
    codes+=("$code")
    times+=("$time")
  done < "$file"
  for ((bit = 0; bit < width; bit++)); do
    previous=$(( (codes[0] >> (shift + bit)) & 1 ))
    points="0 $(bit_level "$previous")"
    for ((k = 1; k < ${#codes[@]}; k++)); do
      level=$(( (codes[k] >> (shift + bit)) & 1 ))
      if (( level != previous )); then
        points="$points ${times[k]} $(bit_level "$previous") $(calc "${times[k]} + 20e-12") $(bit_level "$level")"
        previous=$level
      fi
    done
    echo "v$name$bit $name$bit 0 PWL($points)"
  done
}

bit_level() { if (( $1 )); then echo "$vdd"; else echo 0; fi; }

# fixed code pins
code_levels() {
  local name=$1 pin=$2 width=$3 code=$4 bit
  for ((bit = 0; bit < width; bit++)); do
    echo "v$name$bit $pin$bit 0 $(bit_level $(( (code >> bit) & 1 )))"
  done
}

# strobe source, dcc at code 64, dly, dist, dsk and ckgen with the clock loads
chain() {
  cat <<EOF
* supplies and bias
vsup vdd 0 {vdd}
iref vdd iref 20u
xbias iref nbias pbias vdd 0 bias

* 6 GHz strobe with 20 ps edges through two kit inverters
vsrc src 0 PULSE(0 {vdd} $start 20p 20p $(calc "$T / 2 - 20e-12") $T)
Nsrc1n srcb src 0 0 nmos_lvt l=20n nfin=4
Nsrc1p srcb src vdd vdd pmos_lvt l=20n nfin=4
Nsrc2n din srcb 0 0 nmos_lvt l=20n nfin=4
Nsrc2p din srcb vdd vdd pmos_lvt l=20n nfin=4

* strobe path
xdcc din dout dd0 dd1 dd2 dd3 dd4 dd5 dd6 nbias pbias vdd 0 dcc
xdly dout yout dc0 dc1 dc2 df0 df1 df2 df3 df4 df5 nbias pbias vdd 0 dly
xdist yout sout vdd 0 dist
xdsk sout kout dk0 dk1 dk2 dk3 dk4 dk5 vdd 0 dsk
xckg kout ck ckb vdd 0 ckgen
$(code_levels dd dd 7 64)
EOF
  clock_load ck e
  clock_load ckb o
}

# kit copy of the clock input stages of one sampler and one demux
# The sampler copy keeps the tail, input pair, trim devices, latch and reset devices, because
# the tail drain swings with the clock and its Miller charge is part of the pin load.
clock_load() {
  local clock=$1 s=$2
  cat <<EOF
* $clock loads, sampler and demux clock stages
Ns${s}tail s${s}tail $clock 0 0 nmos_lvt l=20n nfin=12
Ns${s}inp s${s}dip inp s${s}tail 0 nmos_lvt l=20n nfin=16
Ns${s}inn s${s}din inn s${s}tail 0 nmos_lvt l=20n nfin=16
Ns${s}trp s${s}dip vtrim s${s}tail 0 nmos_lvt l=20n nfin=63
Ns${s}trn s${s}din vtrim s${s}tail 0 nmos_lvt l=20n nfin=63
Ns${s}lan s${s}on s${s}op s${s}dip 0 nmos_lvt l=20n nfin=4
Ns${s}lap s${s}op s${s}on s${s}din 0 nmos_lvt l=20n nfin=4
Ns${s}ldn s${s}on s${s}op vdd vdd pmos_lvt l=20n nfin=4
Ns${s}ldp s${s}op s${s}on vdd vdd pmos_lvt l=20n nfin=4
Ns${s}r1 s${s}dip $clock vdd vdd pmos_lvt l=20n nfin=2
Ns${s}r2 s${s}din $clock vdd vdd pmos_lvt l=20n nfin=2
Ns${s}r3 s${s}on $clock vdd vdd pmos_lvt l=20n nfin=2
Ns${s}r4 s${s}op $clock vdd vdd pmos_lvt l=20n nfin=2
Nd${s}an d${s}ckn $clock 0 0 nmos_lvt l=20n nfin=2
Nd${s}ap d${s}ckn $clock vdd vdd pmos_lvt l=20n nfin=2
Nd${s}bn d${s}ckp d${s}ckn 0 0 nmos_lvt l=20n nfin=2
Nd${s}bp d${s}ckp d${s}ckn vdd vdd pmos_lvt l=20n nfin=2
Nd${s}gn 0 d${s}ckn 0 0 nmos_lvt l=20n nfin=12
Nd${s}gp vdd d${s}ckn vdd vdd pmos_lvt l=20n nfin=12
Nd${s}hn 0 d${s}ckp 0 0 nmos_lvt l=20n nfin=12
Nd${s}hp vdd d${s}ckp vdd vdd pmos_lvt l=20n nfin=12
EOF
  local net
  for net in s${s}tail s${s}dip s${s}din s${s}on s${s}op d${s}ckn d${s}ckp; do
    echo "Cw$net $net 0 {0.15f*cspread*wires}"
  done
}

# quiet sampler inputs at the receiver's output common mode, trim gates at mid-ladder
quiet_inputs() {
  cat <<EOF
vinp inp 0 0.455
vinn inn 0 0.405
vtrim vtrim 0 0.43
EOF
}

# transient and probes
# The step is held at 1 ps, because at 2 ps ASAP7 stops with a timestep too small at the code edges.
# The path has no operating point that ngspice finds at ff, so the transient starts from the supply
# and bias levels, and the first code is held for twelve periods while dcc and the rails settle.
control() {
  local stop=$1 file=$2
  cat <<EOF
.ic v(vdd)=$vdd$bias_ic
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p $stop 0 1p uic
let last = time[length(time)-1]
echo tran-end \$&last $stop
wrdata $file v(dout) v(yout) v(sout) v(kout) v(ck) v(ckb) i(vsup)
.endc
.end
EOF
}

# CPU seconds of this bench's finished children so far
cpu_seconds() { awk -v tick="$(getconf CLK_TCK)" '{ printf "%.2f", ($16 + $17) / tick }' "/proc/$$/stat"; }

# windows in output time, the last 300 ps of each hold
windows() {
  awk -v period="$T" -v w="$window" '{ end = $2 + $3 * period; printf "%d %.6g %.6g\n", $1, end - w, end }' "$1"
}

# end of the last hold
schedule_end() { awk -v period="$T" 'END { printf "%.6g", $2 + $3 * period }' "$1"; }

# per-code delay from the block input to the output edge it causes
# Each output edge is timed against the next input edge, whose period is exact. The first code of
# a sweep delays the strobe by less than a period, so its delay is one period less that time, and
# the whole periods in flight are then followed from code to code.
# usage: code_delays FILE REF OUT EDGE WINDOWS TABLE
code_delays() {
  local file=$1 ref=$2 out=$3 edge=$4 list=$5 table=$6
  "$bin/tisdq-meas" steps "$file" "$out" "$ref" --level "$half" --edge "$edge" \
    --window-list "$list" --table "$table.raw" > "$table.fig" || fail "steps on $out failed"
  awk -v period="$(calc "$T * 1e12")" '$0 !~ /^#/ && NF >= 2 {
      if (++m > 1) lag += int(($2 - raw) / period + ($2 > raw ? 0.5 : -0.5))
      else lag = 1
      raw = $2
      printf "%d %.4f\n", $1, lag * period - raw
    }' "$table.raw" > "$table" || fail "no delay table from $table.raw"
}

# codes whose output has no rising or no falling crossing in their window
lost_codes() {
  local file=$1 out=$2 list=$3
  awk -v o="$out" -v lv="$half" 'NR == FNR { code[++n] = $1; from[n] = $2; to[n] = $3; next }
    FNR == 1 { for (i = 1; i <= NF; i++) if ($i == o) c = i; next }
    {
      v = $c
      if (FNR > 2) {
        while (k < n && $1 > to[k + 1]) k++
        if (k < n && $1 >= from[k + 1]) {
          if (p < lv && v >= lv) rise[k + 1] = 1
          if (p > lv && v <= lv) fall[k + 1] = 1
        }
      }
      p = v
    }
    END { for (i = 1; i <= n; i++) if (!rise[i] || !fall[i]) printf "%d ", code[i] }' "$list" "$file"
}

# drop the lost codes from a window list
keep_windows() {
  awk -v lost=" $2" 'BEGIN { split(lost, l); for (i in l) gone[l[i]] = 1 } !($1 in gone)' "$1"
}

# largest spread of the edges inside one window, a check that each code has settled
window_spread() {
  awk '$0 !~ /^#/ && $4 - $3 > s { s = $4 - $3 } END { printf "%.4f", s }' "$1"
}

# range, largest step and nonmonotonic count over truly adjacent codes
table_figures() {
  awk '{ d[$1] = $2; if (NR == 1 || $1 < lo) lo = $1; if (NR == 1 || $1 > hi) hi = $1 }
       END {
         for (c in d) if ((c + 1) in d) {
           s = d[c + 1] - d[c]; pairs++
           if (s < 0 ? -s > smax : s > smax) smax = (s < 0 ? -s : s)
           if (s <= 0) bad++
         }
         printf "first_ps = %.4f\nrange_ps = %.4f\nstep_max_ps = %.4f\nnonmonotonic = %d\nsteps = %d\ncodes = %d\n",
           d[lo], d[hi] - d[lo], smax, bad, pairs, length(d)
       }' "$1"
}

# one sweep deck
sweep_deck() {
  local name=$1 stop=$2
  {
    deck_head "$name"
    chain
    quiet_inputs
    cat
    control "$stop" "$name.txt"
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
iref vdd iref 20u
xbias iref nbias pbias vdd 0 bias
.control
op
print v(iref) v(nbias) v(xbias.pd) v(pbias)
.endc
.end
EOF
spice bias.sp
bias_ic=$(awk '/^v\(/ { printf " %s=%s", $1, $3 }' "$run/bias.log")
[ "$(wc -w <<< "$bias_ic")" = 4 ] || fail "no bias levels in bias.log"
say "bias levels$bias_ic"

# dly sweep, dsk at its middle code
dly_list | schedule > "$run/dly.schedule"
say "dly sweep, $(wc -l < "$run/dly.schedule") codes"
{
  code_sources df 6 0 "$run/dly.schedule"
  code_sources dc 3 6 "$run/dly.schedule"
  code_levels dk dk 6 "$dsk_fixed"
} | sweep_deck dly "$(calc "$(schedule_end "$run/dly.schedule") + 2 * $T")"
spice dly.sp
windows "$run/dly.schedule" > "$run/dly.windows"
dly_lost=$(lost_codes "$run/dly.txt" "v(yout)" "$run/dly.windows")
[ -z "$dly_lost" ] || say "dly passes no full edge at codes $dly_lost"
keep_windows "$run/dly.windows" "$dly_lost" > "$run/dly.kept"
code_delays "$run/dly.txt" "v(dout)" "v(yout)" rise "$run/dly.kept" "$run/dly.table"
table_figures "$run/dly.table" > "$run/dly.fig"
cat "$run/dly.fig" >&2

# tap boundary steps
boundaries=$(awk '{ d[$1] = $2 } END { for (c = 0; c < 7; c++) if ((64 * c + 63) in d && (64 * c + 64) in d) printf "%d %.4f\n", c, d[64 * c + 64] - d[64 * c + 63] }' "$run/dly.table")
cpu1=$(cpu_seconds)

# dsk sweep, dly at its middle code
dsk_list | schedule > "$run/dsk.schedule"
say "dsk sweep, $(wc -l < "$run/dsk.schedule") codes"
{
  code_sources dk 6 0 "$run/dsk.schedule"
  code_levels df df 6 $((dly_fixed & 63))
  code_levels dc dc 3 $((dly_fixed >> 6))
} | sweep_deck dsk "$(calc "$(schedule_end "$run/dsk.schedule") + 2 * $T")"
spice dsk.sp
windows "$run/dsk.schedule" > "$run/dsk.windows"
dsk_lost=$(lost_codes "$run/dsk.txt" "v(kout)" "$run/dsk.windows")
[ -z "$dsk_lost" ] || say "dsk passes no full edge at codes $dsk_lost"
keep_windows "$run/dsk.windows" "$dsk_lost" > "$run/dsk.kept"
code_delays "$run/dsk.txt" "v(sout)" "v(kout)" rise "$run/dsk.kept" "$run/dsk.table"
code_delays "$run/dsk.txt" "v(sout)" "v(kout)" fall "$run/dsk.kept" "$run/dsk_fall.table"
table_figures "$run/dsk.table" > "$run/dsk.fig"
cat "$run/dsk.fig" >&2

# duty change over the deskew code, from the fall and rise delays
duty_change=$(join <(sort -k1,1 "$run/dsk.table") <(sort -k1,1 "$run/dsk_fall.table") |
  awk -v p="$(calc "$T * 1e12")" '{ x = ($3 - $2) / p * 100; if (NR == 1 || x < lo) lo = x; if (NR == 1 || x > hi) hi = x }
                                  END { printf "%.4f", hi - lo }')

# supply power of the path and its clock loads over the dsk sweep
"$bin/tisdq-meas" energy "$run/dsk.txt" "i(vsup)" --vdd "$vdd" --from "$(awk 'NR == 1 { print $2 }' "$run/dsk.schedule")" \
  --to "$(schedule_end "$run/dsk.schedule")" --prefix path_ > "$run/power.fig" || fail "power measurement failed"
cpu2=$(cpu_seconds)

# figures
# A block that loses the strobe at some codes gets no row figures, only those of the codes it passes.
block_figures() {
  local block=$1 lost=$2 row=sch_$1_
  if [ -n "$lost" ]; then
    row=$1_passed_
    echo "$1_codes_lost = $(wc -w <<< "$lost")"
    echo "$1_first_lost_code = ${lost%% *}"
  fi
  echo "$1_delay_code0_ps = $(figure first_ps "$run/$block.fig")"
  echo "${row}range_ps = $(figure range_ps "$run/$block.fig")"
  echo "${row}step_max_ps = $(figure step_max_ps "$run/$block.fig")"
  echo "${row}nonmonotonic = $(figure nonmonotonic "$run/$block.fig")"
  echo "$1_codes_measured = $(figure codes "$run/$block.fig")"
  echo "$1_steps_measured = $(figure steps "$run/$block.fig")"
  echo "$1_window_spread_ps = $(window_spread "$run/$block.table.raw")"
}
block_figures dly "$dly_lost"
while read -r c step; do [ -z "$c" ] || echo "dly_boundary_step_${c}_ps = $step"; done <<< "$boundaries"
block_figures dsk "$dsk_lost"
echo "dsk_duty_change_pct = $duty_change"
echo "path_power_mw = $(figure path_power_mw "$run/power.fig")"
echo "cpu_dly_s = $(calc "$cpu1 - $cpu0")"
echo "cpu_dsk_s = $(calc "$cpu2 - $cpu1")"
echo "cpu_s = $(calc "$cpu2 - $cpu0")"
[ -z "$dly_lost$dsk_lost" ] || fail "the strobe was lost at some codes"
