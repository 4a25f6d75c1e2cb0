#!/bin/bash
# Channel ladder test
# usage: tests/channels/run.sh [OUTPUT] [--cpu]
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(realpath -m "${1:-$root/build/channels}")
cpu=${2:-}
cases=$root/tests/cases/channels
work=$out/test
mkdir -p "$work"
passed=0
failed=0

record() {
  if [ "$1" = pass ]; then
    passed=$((passed + 1)); echo "run.sh: pass  $2" >&2
  else
    failed=$((failed + 1)); echo "run.sh: FAIL  $2" >&2
  fi
}

# build ladders and check
echo "run.sh: building ladders in $out" >&2
python3 "$root/tools/channels/build_channels.py" "$out" || { echo "0 passed, 1 failed"; exit 1; }
g++ -std=c++17 -O2 -Wall -Wextra -o "$out/channel_check" "$root/src/channel_check.cpp" \
  || { echo "0 passed, 1 failed"; exit 1; }
check=$out/channel_check

# run the known-answer cases of the check
expect() {
  local label=$1 code=$2; shift 2
  "$check" "$@" > "$work/known_$label.txt" 2> "$work/known_$label.err"
  local got=$?
  if [ "$got" = "$code" ]; then record pass "check $label exits $code"; else record fail "check $label exits $got, not $code"; fi
}
expect same 0 "$cases/pulse.ref" "$cases/same.tran" "$cases/ac.txt" 6.0 400
expect double 1 "$cases/pulse.ref" "$cases/double.tran" "$cases/ac.txt" 6.0 400
expect late 1 "$cases/pulse.ref" "$cases/late.tran" "$cases/ac.txt" 6.0 400
expect sign 1 "$cases/pulse.ref" "$cases/sign.tran" "$cases/ac.txt" 6.0 400
expect loss 1 "$cases/pulse.ref" "$cases/same.tran" "$cases/ac.txt" 3.0 400
expect delay 1 "$cases/pulse.ref" "$cases/same.tran" "$cases/ac.txt" 6.0 390
expect garbled 2 "$cases/pulse.ref" "$cases/garbled.tran" "$cases/ac.txt" 6.0 400
expect missing 2 "$cases/pulse.ref" "$cases/missing.tran" "$cases/ac.txt" 6.0 400
expect columns 2 "$cases/pulse.ref" "$cases/same.tran" "$cases/same.tran" 6.0 400

# confirm the known answers themselves
awk -F' = ' '
  $1 == "peak_time_ps" && ($2 < 499.9 || $2 > 500.1) { bad = 1 }
  $1 == "loss_6g_db" && ($2 < 6.015 || $2 > 6.026) { bad = 1 }
  $1 == "delay_6g_ps" && ($2 < 399.9 || $2 > 400.1) { bad = 1 }
  $1 == "fext_6g_db" && ($2 < -20.01 || $2 > -19.99) { bad = 1 }
  $1 == "through_error" && $2 > 0.001 { bad = 1 }
  { seen++ }
  END { exit (bad || seen != 10) }' "$work/known_same.txt"
if [ $? = 0 ]; then record pass "check known answers"; else record fail "check known answers"; fi

# pick the larger of two unequal peaks in both orders
for order in first:500 last:700; do
  name=${order%%:*} expected=${order##*:}
  "$check" "$cases/twin_$name.ref" "$cases/twin_$name.ref" "$cases/ac.txt" 6.0 400 > "$work/known_twin_$name.txt" 2>&1
  if [ $? = 0 ] && awk -F' = ' -v expected="$expected" '
      $1 == "peak_time_ps" && ($2 < expected - 0.1 || $2 > expected + 0.1) { bad = 1 }
      $1 == "peak_time_ps" || $1 == "coupled_peak" { seen++ }
      $1 == "coupled_peak" && ($2 < -0.0501 || $2 > -0.0499) { bad = 1 }
      END { exit (bad || seen != 2) }' "$work/known_twin_$name.txt"; then
    record pass "check larger peak $name"
  else
    record fail "check larger peak $name"
  fi
done

# write one testbench for a channel, transient or AC
deck() {
  local name=$1 analysis=$2 drive=$3 coupled=$4; shift 4
  local lines=("$@")
  local source
  if [ "$analysis" = tran ]; then
    source=$(sed -n 's/^# source //p' "$out/$name.pulse")
  else
    source="dc 0 ac 1"
  fi
  echo "$name $analysis test"
  echo ".include $out/$name.sp"
  for copy in 1 2; do
    local driven=$drive
    [ $copy = 2 ] && driven=$coupled
    local near="" far=""
    for line in "${lines[@]}"; do
      near="$near n$line$copy"; far="$far f$line$copy"
      if [ "$line" = "$driven" ]; then
        echo "Vdrive$copy s$copy 0 $source"
        echo "Rdrive$copy s$copy n$line$copy 50"
      else
        echo "Rn$line$copy n$line$copy 0 50"
      fi
      echo "Rf$line$copy f$line$copy 0 50"
    done
    echo "X$copy$near$far 0 $name"
  done
  if [ "$analysis" = tran ]; then
    echo ".tran 0.5p 3n 0 1p"
  else
    echo ".ac lin 2000 10meg 20g"
  fi
  echo ".control"
  echo "set num_threads=1"
  echo "run"
  echo "set wr_singlescale"
  echo "wrdata $work/${analysis}_$name.txt v(f${drive}1) v(f${drive}2)"
  echo "quit"
  echo ".endc"
  echo ".end"
}

# simulate one analysis and confirm it finished
simulate() {
  local name=$1 analysis=$2
  ( cd "$work" && ngspice -b "${analysis}_$name.sp" > "${analysis}_$name.log" 2>&1 )
  if [ $? != 0 ] || grep -Eq '^(Error|ERROR)|Timestep too small|aborted' "$work/${analysis}_$name.log"; then
    return 1
  fi
  [ -s "$work/${analysis}_$name.txt" ]
}

# simulate and check every channel
while read -r name loss delay drive coupled lines; do
  echo "run.sh: $name" >&2

  # take loss and delay of the exact line where the route defines none
  if [ "$loss" = exact ]; then
    read -r loss delay < <(sed -n 's/^# exact \([0-9.]*\) dB \([0-9.]*\) ps.*/\1 \2/p' "$out/$name.pulse")
  fi
  read -ra names <<< "$lines"
  deck "$name" tran "$drive" "$coupled" "${names[@]}" > "$work/tran_$name.sp"
  deck "$name" ac "$drive" "$coupled" "${names[@]}" > "$work/ac_$name.sp"
  if ! simulate "$name" tran || ! simulate "$name" ac; then
    record fail "$name simulation"
    continue
  fi
  if "$check" "$out/$name.pulse" "$work/tran_$name.txt" "$work/ac_$name.txt" "$loss" "$delay" \
      > "$work/check_$name.txt"; then
    record pass "$name"
  else
    record fail "$name"
  fi
  sed "s/^/$name./" "$work/check_$name.txt"
done <<'TABLE'
chan_long_dq 6.0 400 v a a v b
chan_short_dq 3.0 150 v a a v b
chan_long_dqs exact exact t c t c
chan_short_dqs exact exact t c t c
TABLE

# time 35 ns transients of the long channels alone
if [ "$cpu" = --cpu ]; then
  cat > "$work/cpu_chan_long_dq.sp" <<DECK
chan_long_dq 35 ns transient
.include $out/chan_long_dq.sp
Va sa 0 PULSE(0 0.7 0 15p 15p 151.67p 333.33p)
Vv sv 0 PULSE(0 0.7 40p 15p 15p 68.33p 250p)
Vb sb 0 PULSE(0 0.7 90p 15p 15p 235p 500p)
Rsa sa na 50
Rsv sv nv 50
Rsb sb nb 50
X1 na nv nb fa fv fb 0 chan_long_dq
Rfa fa 0 50
Rfv fv 0 50
Rfb fb 0 50
.tran 1p 35n 0 1p
.control
set num_threads=1
run
quit
.endc
.end
DECK
  cat > "$work/cpu_chan_long_dqs.sp" <<DECK
chan_long_dqs 35 ns transient
.include $out/chan_long_dqs.sp
Vt st 0 PULSE(0 0.7 0 15p 15p 68.33p 166.67p)
Vc sc 0 PULSE(0.7 0 0 15p 15p 68.33p 166.67p)
Rst st nt 50
Rsc sc nc 50
X1 nt nc ft fc 0 chan_long_dqs
Rft ft 0 50
Rfc fc 0 50
.tran 1p 35n 0 1p
.control
set num_threads=1
run
quit
.endc
.end
DECK
  TIMEFORMAT=%U
  for name in chan_long_dq chan_long_dqs; do
    echo "run.sh: timing $name over 35 ns" >&2
    seconds=$( { time ( cd "$work" && ngspice -b "cpu_$name.sp" > "cpu_$name.log" 2>&1 ); } 2>&1 )
    if grep -q "No. of Data Rows" "$work/cpu_$name.log" && ! grep -Eq '^(Error|ERROR)|aborted' "$work/cpu_$name.log"; then
      echo "$name.cpu_35ns_s = $seconds"
    else
      record fail "$name 35 ns timing"
    fi
  done
fi

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
