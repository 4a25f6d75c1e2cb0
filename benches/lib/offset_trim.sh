# Offset trim search in bench elements
# Needs t0 (first CK rise) and T (strobe period) set before its functions are called.

# logic windows after each rise, update from 65 ps to 95 ps and copy from 110 ps to 140 ps
trim_windows() {
  cat <<EOF
Bphasee phasee 0 V={(time - $t0)/$T - floor((time - $t0)/$T)}
Bphaseo phaseo 0 V={(time - $t0 - $T/2)/$T - floor((time - $t0 - $T/2)/$T)}
Bupde upde 0 V={time > $t0 && v(phasee) > 65p/$T && v(phasee) < 95p/$T ? 1 : 0}
Bupdo updo 0 V={time > $t0 + $T/2 && v(phaseo) > 65p/$T && v(phaseo) < 95p/$T ? 1 : 0}
Bcopye copye 0 V={time > $t0 && v(phasee) > 110p/$T && v(phasee) < 140p/$T ? 1 : 0}
Bcopyo copyo 0 V={time > $t0 + $T/2 && v(phaseo) > 110p/$T && v(phaseo) < 140p/$T ? 1 : 0}
Bidxe idxe 0 V={floor((time - $t0)/$T) + 0.5}
Bidxo idxo 0 V={floor((time - $t0 - $T/2)/$T) + 0.5}
EOF
}

# state held on a 1 fF node
# The node settles on its held copy plus the move in the update window, and the copy follows it in
# the copy window, so every move is exact whatever the time step. Before t0 both sit at the start value.
state() {
  local node=$1 side=$2 start=$3 move=$4 held=h$1
  cat <<EOF
C$node $node 0 1f
R$node $node 0 1e12
B$node 0 $node I={1f/3p * (time < $t0 - 50e-12 ? $start - v($node) : v(upd$side) * (v($held) - v($node) + ($move)))}
C$held $held 0 1f
R$held $held 0 1e12
B$held 0 $held I={1f/3p * (time < $t0 - 50e-12 ? $start - v($held) : v(copy$side) * (v($node) - v($held)))}
EOF
}

# trim pins (PREFIX0_SUFFIX to PREFIX5_SUFFIX) from a code node through 1k
code_pins() {
  local code=$1 prefix=$2 suffix=$3 k pin
  for ((k = 0; k < 6; k++)); do
    pin=$prefix${k}_$suffix
    echo "B$pin ${pin}r 0 V={vdd*(floor((v($code)+0.5)/$((1 << k))) - 2*floor((v($code)+0.5)/$((2 << k))))}"
    echo "R$pin ${pin}r $pin 1k"
    echo "Cw$pin $pin 0 {0.15f*cspread*wires}"
  done
}

# successive-approximation search of one sampler's code, as rtl/offset_trim.sv runs it
# The code starts at 32. Decision k (0 to 5) clears bit 5 - k when q is low and sets bit 4 - k.
# A set bit raises the trip point, so q high keeps the bit. Later decisions leave the code alone.
trim_search() {
  local node=$1 side=$2 q=$3
  local idx="v(idx$side)" bit="32 / pow(2, floor(v(idx$side)))"
  state "$node" "$side" 32 "$idx < 6 ? (v($q) > vdd/2 ? 0 : -$bit) + ($idx < 5 ? $bit / 2 : 0) : 0"
}
