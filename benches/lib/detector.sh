# Duty detector thresholds for the strobe and lane benches
# Sourced after common.sh.

# detector clock and ramp
# The ramp runs up and back down, so the filters' lag shifts the two flips of a phase
# equally in opposite directions and drops out of their mean.
detector_clock=1.33333e-9
detector_span=0.05
detector_ramp_decisions=70
detector_hold=4e-9

# detector_thresholds WIRES NAME:DELVT ...
# Places one comparator a name on the same ramp of ck - ckb, with DELVT volts of threshold offset on
# its input device N1, and writes each one's thresholds to detector_NAME.fig in the run folder.
# up and its load inverter's output carry their wires. Without them the ff deck stopped on
# "timestep too small" at the sixth decision at a 2 ps step and had to run again at 1 ps.
detector_thresholds() {
  local wires=$1 low high ramp t_top t_end stop name delvt entry vectors
  shift
  ramp=$(calc "$detector_ramp_decisions * $detector_clock")
  low=$(calc "$vdd / 2 - $detector_span / 2")
  high=$(calc "$vdd / 2 + $detector_span / 2")
  t_top=$(calc "$detector_hold + $ramp")
  t_end=$(calc "$detector_hold + 2 * $ramp")
  stop=$(calc "$t_end + $detector_hold")
  {
    cat <<EOF
* tisdq duty detector thresholds, $SIGNOFF_CORNER
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param wires=$wires
vsup vdd 0 {vdd}
vck ck0 0 PWL(0 $low $detector_hold $low $t_top $high $t_end $low)
vckb ckb0 0 PWL(0 $high $detector_hold $high $t_top $low $t_end $high)
rck ck0 ck 50
rckb ckb0 ckb 50
vclk clk0 0 PULSE(0 {vdd} $(calc "$detector_clock / 2") 20p 20p $(calc "$detector_clock / 2 - 20e-12") $detector_clock)
vchop chop0 0 PULSE(0 {vdd} $detector_clock 20p 20p $(calc "$detector_clock - 20e-12") $(calc "2 * $detector_clock"))
rclk clk0 clk 50
rchop chop0 chop 50
EOF
    for entry in "$@"; do
      name=${entry%%:*}
      echo "xdet_$name ck ckb clk chop up_$name vdd 0 dutydet"
      echo "Nl${name}n upb_$name up_$name 0 0 nmos_lvt l=20n nfin=1"
      echo "Nl${name}p upb_$name up_$name vdd vdd pmos_lvt l=20n nfin=1"
      echo "Cwu$name up_$name 0 {0.15f*cspread*wires}"
      echo "Cwb$name upb_$name 0 {0.15f*cspread*wires}"
    done
    printf '%s\n' .control "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
    for entry in "$@"; do
      name=${entry%%:*} delvt=${entry#*:}
      echo "alter @n.xdet_$name.n1[delvtrand] = $delvt"
    done
    vectors="v(clk) v(chop) v(ck) v(ckb)$(for entry in "$@"; do printf ' v(up_%s)' "${entry%%:*}"; done)"
    cat <<EOF
save $vectors
tran 2p $stop 0 2p
let last = time[length(time)-1]
echo tran-end \$&last $stop
wrdata detector.txt $vectors
.endc
.end
EOF
  } > "$run/detector.sp"
  spice detector.sp
  for entry in "$@"; do
    name=${entry%%:*}
    "$bin/tisdq-dutyloop" threshold "$run/detector.txt" --clk "v(clk)" --chop "v(chop)" --up "v(up_$name)" \
      --ck "v(ck)" --ckb "v(ckb)" --vdd "$vdd" --from "$detector_hold" > "$run/detector_$name.fig" \
      || fail "no threshold for the $name comparator"
  done
}
