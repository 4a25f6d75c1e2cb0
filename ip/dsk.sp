* dsk
.subckt dsk in out k0 k1 k2 k3 k4 k5 vdd vss
* input stage
* Kept at 3/4 fins, because dist drives eight of them.
Nin x0 in vss vss nmos_lvt l=20n nfin=3
Nip x0 in vdd vdd pmos_lvt l=20n nfin=4

* pair a
* Every loaded stage is driven by a restoring buffer and followed by another, so the two stages of
* a pair see the same input edge and the rise of one adds to the fall of the other.
* Pair a is one fin stronger than pair b. Bit 0 sits on pair a alone, so every odd code step is a
* unit of pair a and every even one a unit of pair b. With 14/18 fins on all four the odd steps
* were 1.46 ps and the even ones 1.36 ps at ss.
Na1n x1 x0 vss vss nmos_lvt l=20n nfin=15
Na1p x1 x0 vdd vdd pmos_lvt l=20n nfin=19
Nu1n u1 x1 vss vss nmos_lvt l=20n nfin=4
Nu1p u1 x1 vdd vdd pmos_lvt l=20n nfin=6
* 7/9 fins, because u2 drives a loaded stage and a shadow driver
Nu2n u2 u1 vss vss nmos_lvt l=20n nfin=7
Nu2p u2 u1 vdd vdd pmos_lvt l=20n nfin=9
Na2n x2 u2 vss vss nmos_lvt l=20n nfin=15
Na2p x2 u2 vdd vdd pmos_lvt l=20n nfin=19
Nu3n u3 x2 vss vss nmos_lvt l=20n nfin=4
Nu3p u3 x2 vdd vdd pmos_lvt l=20n nfin=6
Nu4n u4 u3 vss vss nmos_lvt l=20n nfin=7
Nu4p u4 u3 vdd vdd pmos_lvt l=20n nfin=9

* pair b
Nb1n x3 u4 vss vss nmos_lvt l=20n nfin=14
Nb1p x3 u4 vdd vdd pmos_lvt l=20n nfin=18
* Every loaded node has a 4/6 follower like the output stage. With 2/3 fins on u1 and u3 the bit 0
* step at ss was 1.63 ps against 1.24 ps for the next code, and 1.34 ps with 4/6 fins.
Nu5n u5 x3 vss vss nmos_lvt l=20n nfin=4
Nu5p u5 x3 vdd vdd pmos_lvt l=20n nfin=6
Nu6n u6 u5 vss vss nmos_lvt l=20n nfin=7
Nu6p u6 u5 vdd vdd pmos_lvt l=20n nfin=9
Nb2n x4 u6 vss vss nmos_lvt l=20n nfin=14
Nb2p x4 u6 vdd vdd pmos_lvt l=20n nfin=18

* output stage
* 4/6 fins into ckgen, with u5 matched, 2.6 ps faster at code 0 (ss) than 2/3 fins
Non out x4 vss vss nmos_lvt l=20n nfin=4
Nop out x4 vdd vdd pmos_lvt l=20n nfin=6

* shadow drivers
* Each one copies its loaded node from the same input and holds the switched plates of the cells
* that are off. A cell then switches on with its plate already at the level of the node, and no
* charge is shared with the strobe.
Ns1n s1 x0 vss vss nmos_lvt l=20n nfin=4
Ns1p s1 x0 vdd vdd pmos_lvt l=20n nfin=5
Ns2n s2 u2 vss vss nmos_lvt l=20n nfin=4
Ns2p s2 u2 vdd vdd pmos_lvt l=20n nfin=5
Ns3n s3 u4 vss vss nmos_lvt l=20n nfin=4
Ns3p s3 u4 vdd vdd pmos_lvt l=20n nfin=5
Ns4n s4 u6 vss vss nmos_lvt l=20n nfin=4
Ns4p s4 u6 vdd vdd pmos_lvt l=20n nfin=5

* load cells
* Bit 0 sits on pair a only. Every other bit is split into four equal cells, one on each loaded
* node, so a carry moves no load between the pairs and an edge in flight at a code change sees
* about half of the change.
Xa10 x1 s1 kt0 kb0 vdd vss dsk_cell w=1
Xa11 x1 s1 kt1 kb1 vdd vss dsk_cell w=1
Xa12 x1 s1 kt2 kb2 vdd vss dsk_cell w=2
Xa13 x1 s1 kt3 kb3 vdd vss dsk_cell w=4
Xa14 x1 s1 kt4 kb4 vdd vss dsk_cell w=8
Xa15 x1 s1 kt5 kb5 vdd vss dsk_cell w=16
Xa20 x2 s2 kt0 kb0 vdd vss dsk_cell w=1
Xa21 x2 s2 kt1 kb1 vdd vss dsk_cell w=1
Xa22 x2 s2 kt2 kb2 vdd vss dsk_cell w=2
Xa23 x2 s2 kt3 kb3 vdd vss dsk_cell w=4
Xa24 x2 s2 kt4 kb4 vdd vss dsk_cell w=8
Xa25 x2 s2 kt5 kb5 vdd vss dsk_cell w=16
Xb11 x3 s3 kt1 kb1 vdd vss dsk_cell w=1
Xb12 x3 s3 kt2 kb2 vdd vss dsk_cell w=2
Xb13 x3 s3 kt3 kb3 vdd vss dsk_cell w=4
Xb14 x3 s3 kt4 kb4 vdd vss dsk_cell w=8
Xb15 x3 s3 kt5 kb5 vdd vss dsk_cell w=16
Xb21 x4 s4 kt1 kb1 vdd vss dsk_cell w=1
Xb22 x4 s4 kt2 kb2 vdd vss dsk_cell w=2
Xb23 x4 s4 kt3 kb3 vdd vss dsk_cell w=4
Xb24 x4 s4 kt4 kb4 vdd vss dsk_cell w=8
Xb25 x4 s4 kt5 kb5 vdd vss dsk_cell w=16

* code buffers
* Sized with the bit, so every bit switches its cells at the same time after a code change.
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
Cw11 s1 vss {0.15f*cspread*wires}
Cw12 s2 vss {0.15f*cspread*wires}
Cw13 s3 vss {0.15f*cspread*wires}
Cw14 s4 vss {0.15f*cspread*wires}
Cw15 kb0 vss {0.15f*cspread*wires}
Cw16 kt0 vss {0.15f*cspread*wires}
Cw17 kb1 vss {0.15f*cspread*wires}
Cw18 kt1 vss {0.15f*cspread*wires}
Cw19 kb2 vss {0.15f*cspread*wires}
Cw20 kt2 vss {0.15f*cspread*wires}
Cw21 kb3 vss {0.15f*cspread*wires}
Cw22 kt3 vss {0.15f*cspread*wires}
Cw23 kb4 vss {0.15f*cspread*wires}
Cw24 kt4 vss {0.15f*cspread*wires}
Cw25 kb5 vss {0.15f*cspread*wires}
Cw26 kt5 vss {0.15f*cspread*wires}
.ends dsk

* switched load of weight w on node x
* While kt is high the plate m is on x. While it is low, m is on the shadow s, which follows x, so
* the capacitor holds the level of the node at the moment it is switched back on.
.subckt dsk_cell x s kt kb vdd vss w=1
* Two fins a unit. The one-fin switches hid part of the plate from the fast edges of low codes, so
* the step at ss grew from 1.24 ps at code 2 to 1.95 ps at code 21.
Nsn x kt m vss nmos_lvt l=20n nfin={2*w}
Nsp x kb m vdd pmos_lvt l=20n nfin={2*w}
Nrn s kb m vss nmos_lvt l=20n nfin={2*w}
Nrp s kt m vdd pmos_lvt l=20n nfin={2*w}
* 8 fins a unit. The MOS capacitor weighs about as much at ff as at ss, while the wire grows by
* half from ff to ss, so a larger capacitor share lowers the ss to ff range ratio.
Nc vss m vss vss nmos_lvt l=20n nfin={8*w}
* The plate stands for w unit plates, each with its own wire, so its wire load grows with w and the
* weights stay binary at every wire factor.
Cw1 m vss {0.15f*w*cspread*wires}
.ends dsk_cell
