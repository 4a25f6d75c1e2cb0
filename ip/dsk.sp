* dsk
.subckt dsk in out k0 k1 k2 k3 k4 k5 vdd vss
* input stage, the load that dist sees on every line
Nin x0 in vss vss nmos_lvt l=20n nfin=3
Nip x0 in vdd vdd pmos_lvt l=20n nfin=4

* pair a, bits 0 to 4
* Each loaded stage is driven by a restoring buffer and followed by another, so both stages of a
* pair see the same input edge and the same follower. The rise of one and the fall of the other
* then add to the same sum for either strobe edge, which keeps the duty at every corner.
Na1n x1 x0 vss vss nmos_lvt l=20n nfin=7
Na1p x1 x0 vdd vdd pmos_lvt l=20n nfin=9
Nu1n u1 x1 vss vss nmos_lvt l=20n nfin=2
Nu1p u1 x1 vdd vdd pmos_lvt l=20n nfin=3
Nu2n u2 u1 vss vss nmos_lvt l=20n nfin=2
Nu2p u2 u1 vdd vdd pmos_lvt l=20n nfin=3
Na2n x2 u2 vss vss nmos_lvt l=20n nfin=7
Na2p x2 u2 vdd vdd pmos_lvt l=20n nfin=9
Xa10 x1 kt0 kb0 vdd vss dsk_cell w=1
Xa11 x1 kt1 kb1 vdd vss dsk_cell w=2
Xa12 x1 kt2 kb2 vdd vss dsk_cell w=4
Xa13 x1 kt3 kb3 vdd vss dsk_cell w=8
Xa14 x1 kt4 kb4 vdd vss dsk_cell w=16
Xa20 x2 kt0 kb0 vdd vss dsk_cell w=1
Xa21 x2 kt1 kb1 vdd vss dsk_cell w=2
Xa22 x2 kt2 kb2 vdd vss dsk_cell w=4
Xa23 x2 kt3 kb3 vdd vss dsk_cell w=8
Xa24 x2 kt4 kb4 vdd vss dsk_cell w=16

* pair b, bit 5
Nu3n u3 x2 vss vss nmos_lvt l=20n nfin=2
Nu3p u3 x2 vdd vdd pmos_lvt l=20n nfin=3
Nu4n u4 u3 vss vss nmos_lvt l=20n nfin=2
Nu4p u4 u3 vdd vdd pmos_lvt l=20n nfin=3
Nb1n x3 u4 vss vss nmos_lvt l=20n nfin=7
Nb1p x3 u4 vdd vdd pmos_lvt l=20n nfin=9
Nu5n u5 x3 vss vss nmos_lvt l=20n nfin=2
Nu5p u5 x3 vdd vdd pmos_lvt l=20n nfin=3
Nu6n u6 u5 vss vss nmos_lvt l=20n nfin=2
Nu6p u6 u5 vdd vdd pmos_lvt l=20n nfin=3
Nb2n x4 u6 vss vss nmos_lvt l=20n nfin=7
Nb2p x4 u6 vdd vdd pmos_lvt l=20n nfin=9
Xb15 x3 kt5 kb5 vdd vss dsk_cell w=32
Xb25 x4 kt5 kb5 vdd vss dsk_cell w=32

* output stage, the follower of pair b
Non out x4 vss vss nmos_lvt l=20n nfin=2
Nop out x4 vdd vdd pmos_lvt l=20n nfin=3

* code buffers, both polarities inside the block
* Each buffer is sized with its bit. The switch gates couple the strobe into these nets, and a bit
* keeps its weight only if its nets are held as firmly, for its load, as those of the other bits.
Nk0n kb0 k0 vss vss nmos_lvt l=20n nfin=1
Nk0p kb0 k0 vdd vdd pmos_lvt l=20n nfin=1
Nt0n kt0 kb0 vss vss nmos_lvt l=20n nfin=1
Nt0p kt0 kb0 vdd vdd pmos_lvt l=20n nfin=1
Nk1n kb1 k1 vss vss nmos_lvt l=20n nfin=2
Nk1p kb1 k1 vdd vdd pmos_lvt l=20n nfin=2
Nt1n kt1 kb1 vss vss nmos_lvt l=20n nfin=2
Nt1p kt1 kb1 vdd vdd pmos_lvt l=20n nfin=2
Nk2n kb2 k2 vss vss nmos_lvt l=20n nfin=4
Nk2p kb2 k2 vdd vdd pmos_lvt l=20n nfin=4
Nt2n kt2 kb2 vss vss nmos_lvt l=20n nfin=4
Nt2p kt2 kb2 vdd vdd pmos_lvt l=20n nfin=4
Nk3n kb3 k3 vss vss nmos_lvt l=20n nfin=8
Nk3p kb3 k3 vdd vdd pmos_lvt l=20n nfin=8
Nt3n kt3 kb3 vss vss nmos_lvt l=20n nfin=8
Nt3p kt3 kb3 vdd vdd pmos_lvt l=20n nfin=8
Nk4n kb4 k4 vss vss nmos_lvt l=20n nfin=16
Nk4p kb4 k4 vdd vdd pmos_lvt l=20n nfin=16
Nt4n kt4 kb4 vss vss nmos_lvt l=20n nfin=16
Nt4p kt4 kb4 vdd vdd pmos_lvt l=20n nfin=16
Nk5n kb5 k5 vss vss nmos_lvt l=20n nfin=32
Nk5p kb5 k5 vdd vdd pmos_lvt l=20n nfin=32
Nt5n kt5 kb5 vss vss nmos_lvt l=20n nfin=32
Nt5p kt5 kb5 vdd vdd pmos_lvt l=20n nfin=32

* wires
Cw0 x0 vss {0.15f*cspread*wires}
Cw1 x1 vss {0.15f*cspread*wires}
Cw2 u1 vss {0.15f*cspread*wires}
Cw3 u2 vss {0.15f*cspread*wires}
Cw4 x2 vss {0.15f*cspread*wires}
Cw5 u3 vss {0.15f*cspread*wires}
Cw6 u4 vss {0.15f*cspread*wires}
Cw7 x3 vss {0.15f*cspread*wires}
Cw8 u5 vss {0.15f*cspread*wires}
Cw9 u6 vss {0.15f*cspread*wires}
Cw10 x4 vss {0.15f*cspread*wires}
Cw11 kb0 vss {0.15f*cspread*wires}
Cw12 kt0 vss {0.15f*cspread*wires}
Cw13 kb1 vss {0.15f*cspread*wires}
Cw14 kt1 vss {0.15f*cspread*wires}
Cw15 kb2 vss {0.15f*cspread*wires}
Cw16 kt2 vss {0.15f*cspread*wires}
Cw17 kb3 vss {0.15f*cspread*wires}
Cw18 kt3 vss {0.15f*cspread*wires}
Cw19 kb4 vss {0.15f*cspread*wires}
Cw20 kt4 vss {0.15f*cspread*wires}
Cw21 kb5 vss {0.15f*cspread*wires}
Cw22 kt5 vss {0.15f*cspread*wires}
.ends dsk

* switched load of weight w on node x
* A transmission gate connects an NMOS capacitor to x while kt is high. Every device scales with w,
* so the weights are binary to the fin. The capacitor node is held at vss while the gate is off,
* because a node held only by leakage makes the matrix singular at -40 C.
.subckt dsk_cell x kt kb vdd vss w=1
Nsn x kt m vss nmos_lvt l=20n nfin={2*w}
Nsp x kb m vdd pmos_lvt l=20n nfin={2*w}
Nc vss m vss vss nmos_lvt l=20n nfin={4*w}
Nh m kb vss vss nmos_lvt l=20n nfin={2*w}
.ends dsk_cell
