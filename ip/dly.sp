* dly
.subckt dly in out c0 c1 c2 f0 f1 f2 f3 f4 f5 nbias pbias vdd vss
* input buffer, two fins drive t0
Nibn t0 in vss vss nmos_lvt l=20n nfin=2
Nibp t0 in vdd vdd pmos_lvt l=20n nfin=2

* starved chain, taps t0 to t8
* One stage after t8 gives it the same gate load as the other taps.
xtap1 t0 t1 nbias pbias vdd vss dly_tap
xtap2 t1 t2 nbias pbias vdd vss dly_tap
xtap3 t2 t3 nbias pbias vdd vss dly_tap
xtap4 t3 t4 nbias pbias vdd vss dly_tap
xtap5 t4 t5 nbias pbias vdd vss dly_tap
xtap6 t5 t6 nbias pbias vdd vss dly_tap
xtap7 t6 t7 nbias pbias vdd vss dly_tap
xtap8 t7 t8 nbias pbias vdd vss dly_tap
xend t8 tend nbias pbias vdd vss dly_stage
Cw1 t0 vss {0.15f*cspread*wires}
Cw2 t1 vss {0.15f*cspread*wires}
Cw3 t2 vss {0.15f*cspread*wires}
Cw4 t3 vss {0.15f*cspread*wires}
Cw5 t4 vss {0.15f*cspread*wires}
Cw6 t5 vss {0.15f*cspread*wires}
Cw7 t6 vss {0.15f*cspread*wires}
Cw8 t7 vss {0.15f*cspread*wires}
Cw9 t8 vss {0.15f*cspread*wires}
Cw10 tend vss {0.15f*cspread*wires}

* coarse code complements
xc0 c0 c0b vdd vss dly_inv
xc1 c1 c1b vdd vss dly_inv
xc2 c2 c2b vdd vss dly_inv
Cw12 c0b vss {0.15f*cspread*wires}
Cw13 c1b vss {0.15f*cspread*wires}
Cw14 c2b vss {0.15f*cspread*wires}

* tap buffers, three fins drive two pass gates
* Every tap drives one small inverter, so the selected taps carry no more load than the rest.
xb0 t0 u0 vdd vss dly_buf
xb1 t1 u1 vdd vss dly_buf
xb2 t2 u2 vdd vss dly_buf
xb3 t3 u3 vdd vss dly_buf
xb4 t4 u4 vdd vss dly_buf
xb5 t5 u5 vdd vss dly_buf
xb6 t6 u6 vdd vss dly_buf
xb7 t7 u7 vdd vss dly_buf
xb8 t8 u8 vdd vss dly_buf
Cw28 u0 vss {0.15f*cspread*wires}
Cw29 u1 vss {0.15f*cspread*wires}
Cw30 u2 vss {0.15f*cspread*wires}
Cw31 u3 vss {0.15f*cspread*wires}
Cw32 u4 vss {0.15f*cspread*wires}
Cw33 u5 vss {0.15f*cspread*wires}
Cw34 u6 vss {0.15f*cspread*wires}
Cw35 u7 vss {0.15f*cspread*wires}
Cw36 u8 vss {0.15f*cspread*wires}

* early mux tree, tap c
xea01 u0 u1 ea01 c0 c0b vdd vss dly_mux
xea23 u2 u3 ea23 c0 c0b vdd vss dly_mux
xea45 u4 u5 ea45 c0 c0b vdd vss dly_mux
xea67 u6 u7 ea67 c0 c0b vdd vss dly_mux
xea03 ea01 ea23 ea03 c1 c1b vdd vss dly_mux
xea47 ea45 ea67 ea47 c1 c1b vdd vss dly_mux
xea07 ea03 ea47 early c2 c2b vdd vss dly_mux

* late mux tree, tap c+1
xla12 u1 u2 la12 c0 c0b vdd vss dly_mux
xla34 u3 u4 la34 c0 c0b vdd vss dly_mux
xla56 u5 u6 la56 c0 c0b vdd vss dly_mux
xla78 u7 u8 la78 c0 c0b vdd vss dly_mux
xla14 la12 la34 la14 c1 c1b vdd vss dly_mux
xla58 la56 la78 la58 c1 c1b vdd vss dly_mux
xla18 la14 la58 late c2 c2b vdd vss dly_mux

* dummy gates on the end taps
* u0 and u8 feed one tree each, so this pair gives them the same gate load as u1 to u7.
xends u8 u0 ends c0 c0b vdd vss dly_mux
Cw15 early vss {0.15f*cspread*wires}
Cw16 late vss {0.15f*cspread*wires}

* mux buffers, four fins drive four gate inputs with sharp edges
Nabn a early vss vss nmos_lvt l=20n nfin=4
Nabp a early vdd vdd pmos_lvt l=20n nfin=4
Nbbn b late vss vss nmos_lvt l=20n nfin=4
Nbbp b late vdd vdd pmos_lvt l=20n nfin=4
Cw17 a vss {0.15f*cspread*wires}
Cw18 b vss {0.15f*cspread*wires}

* fine code complements
xf0 f0 f0b vdd vss dly_inv
xf1 f1 f1b vdd vss dly_inv
xf2 f2 f2b vdd vss dly_inv
xf3 f3 f3b vdd vss dly_inv
xf4 f4 f4b vdd vss dly_inv
xf5 f5 f5b vdd vss dly_inv
Cw19 f0b vss {0.15f*cspread*wires}
Cw20 f1b vss {0.15f*cspread*wires}
Cw21 f2b vss {0.15f*cspread*wires}
Cw22 f3b vss {0.15f*cspread*wires}
Cw23 f4b vss {0.15f*cspread*wires}
Cw24 f5b vss {0.15f*cspread*wires}

* half-unit bias for the one-unit cells
* One mirror fin (5 uA) into a two-fin diode gives 2.5 uA a fin.
Nhn hn pbias vdd vdd pmos_lvt l=20n nfin=1
Nhnd hn hn vss vss nmos_lvt l=20n nfin=2
Nhp hp nbias vss vss nmos_lvt l=20n nfin=1
Nhpd hp hp vdd vdd pmos_lvt l=20n nfin=2
Cw37 hn vss {0.15f*cspread*wires}
Cw38 hp vss {0.15f*cspread*wires}

* blend DAC, binary cells steered to the early rail when the bit is low
* A unit is 2.5 uA, so the legs share 162.5 uA. Steering devices are twice the cell width to keep the cells saturated.
* Cell gates sit on the bias rails and the steering devices work as cascodes, so every cell keeps its ratio.
xdac0 f0 f0b rna rnb rpa rpb hn hp vdd vss dly_cell1
xdac1 f1 f1b rna rnb rpa rpb nbias pbias vdd vss dly_cell1
xdac2 f2 f2b rna rnb rpa rpb nbias pbias vdd vss dly_cell2
xdac3 f3 f3b rna rnb rpa rpb nbias pbias vdd vss dly_cell4
xdac4 f4 f4b rna rnb rpa rpb nbias pbias vdd vss dly_cell8
xdac5 f5 f5b rna rnb rpa rpb nbias pbias vdd vss dly_cell16

* unit cells always on, one on each leg, weights 64-f and f+1
* The late rails never float, even at f = 0, so the first fine step is as large as the others.
xunit vss vdd rna rnb rpa rpb hn hp vdd vss dly_cell1
xtrickle vdd vss rna rnb rpa rpb hn hp vdd vss dly_cell1
Cw43 rna vss {0.15f*cspread*wires}
Cw44 rnb vss {0.15f*cspread*wires}
Cw45 rpa vss {0.15f*cspread*wires}
Cw46 rpb vss {0.15f*cspread*wires}

* leg drives, the late leg pulls down on a and b and pulls up on neither
* The early drives are the same gates with the second input tied off. The two legs still differ at a
* tap boundary, because the early leg turns its opposite switch off at its own edge.
xdna a vdd dna vdd vss dly_and
xdpa a vss dpa vdd vss dly_or
xdnb a b dnb vdd vss dly_and
xdpb a b dpb vdd vss dly_or

* gate load on b to match a, two gate inputs of three fins
Ndbn1 vss b vss vss nmos_lvt l=20n nfin=6
Ndbp1 vdd b vdd vdd pmos_lvt l=20n nfin=6

* dump drives, one inverter after each leg drive
Nddan dnab dna vss vss nmos_lvt l=20n nfin=2
Nddap dnab dna vdd vdd pmos_lvt l=20n nfin=2
Nddbn dnbb dnb vss vss nmos_lvt l=20n nfin=2
Nddbp dnbb dnb vdd vdd pmos_lvt l=20n nfin=2
Ndpan dpab dpa vss vss nmos_lvt l=20n nfin=2
Ndpap dpab dpa vdd vdd pmos_lvt l=20n nfin=2
Ndpbn dpbb dpb vss vss nmos_lvt l=20n nfin=2
Ndpbp dpbb dpb vdd vdd pmos_lvt l=20n nfin=2
Cw39 dnab vss {0.15f*cspread*wires}
Cw40 dnbb vss {0.15f*cspread*wires}
Cw41 dpab vss {0.15f*cspread*wires}
Cw42 dpbb vss {0.15f*cspread*wires}

* dump switches, each rail takes its cell current from the far supply while its leg is off
* Every DAC cell then conducts between edges, and its rail sits about a threshold from the far
* supply when the leg switch closes. Without them the rails fell to 28 to 35 mV between edges,
* the cells left saturation, and the binary carries stepped back at ff. A dump opens one inverter
* after its leg switch closes, so the rail never floats while the edge starts.
Ndna vdd dnab rna vss nmos_lvt l=20n nfin=16
Ndnb vdd dnbb rnb vss nmos_lvt l=20n nfin=16
Ndpa vss dpab rpa vdd pmos_lvt l=20n nfin=24
Ndpb vss dpbb rpb vdd pmos_lvt l=20n nfin=24

* leg switches
* 48 NMOS fins hold the drop near 40 mV at 160 uA, so the cells stay saturated while mix crosses. The PMOS switches are smaller, because with 48 fins their drain load left the rising swing short at f = 63 and the falling blend fell 2 ps short of a tap.
Nsa mix dna rna vss nmos_lvt l=20n nfin=48
Npsa mix dpa rpa vdd pmos_lvt l=20n nfin=32
Nsb mix dnb rnb vss nmos_lvt l=20n nfin=48
Npsb mix dpb rpb vdd pmos_lvt l=20n nfin=32

* blend node load, 4 fF on top of the switch drains
* The blend edge must be slower than the tap spacing, so the late leg joins before mix crosses at every code.
Cmix mix vss {4f*cspread}
Cw25 mix vss {0.15f*cspread*wires}

* output buffer, six fins drive the dist input inverter (4 NMOS and 6 PMOS fins)
Nmxn mixb mix vss vss nmos_lvt l=20n nfin=2
Nmxp mixb mix vdd vdd pmos_lvt l=20n nfin=2
Nobn out mixb vss vss nmos_lvt l=20n nfin=6
Nobp out mixb vdd vdd pmos_lvt l=20n nfin=6
Cw26 mixb vss {0.15f*cspread*wires}
.ends dly

.subckt dly_tap in out nbias pbias vdd vss
xfirst in mid nbias pbias vdd vss dly_stage
xsecond mid out nbias pbias vdd vss dly_stage
Cw1 mid vss {0.15f*cspread*wires}

* mid load, a copy of the tap buffer
* The mid node must carry what the tap node carries, or the two transitions of a section differ and
* the duty moves from tap to tap.
xload mid dummy vdd vss dly_buf
Cw2 dummy vss {0.15f*cspread*wires}
.ends dly_tap

.subckt dly_stage in out nbias pbias vdd vss
* starved inverter, twelve mirror fins and two-fin switches
* The mirrors are sized for a short tap, because the step at a tap boundary grows with the tap
* delay. Six fins gave 25 ps taps at tt and a 3.4 ps boundary step at ss.
Nsrc ns nbias vss vss nmos_lvt l=20n nfin=12
Nsw out in ns vss nmos_lvt l=20n nfin=2
Npsw out in ps vdd pmos_lvt l=20n nfin=2
Npsrc ps pbias vdd vdd pmos_lvt l=20n nfin=12
Cw1 ns vss {0.15f*cspread*wires}
Cw2 ps vss {0.15f*cspread*wires}
.ends dly_stage

.subckt dly_buf in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=3
Np out in vdd vdd pmos_lvt l=20n nfin=3
.ends dly_buf

.subckt dly_and x y out vdd vss
* three-fin gate, six-fin inverter for a 48-fin switch gate
Nn1 outb x n1 vss nmos_lvt l=20n nfin=3
Nn2 n1 y vss vss nmos_lvt l=20n nfin=3
Np1 outb x vdd vdd pmos_lvt l=20n nfin=3
Np2 outb y vdd vdd pmos_lvt l=20n nfin=3
Nin out outb vss vss nmos_lvt l=20n nfin=6
Nip out outb vdd vdd pmos_lvt l=20n nfin=6
Cw1 outb vss {0.15f*cspread*wires}
Cw2 out vss {0.15f*cspread*wires}
Cw3 n1 vss {0.15f*cspread*wires}
.ends dly_and

.subckt dly_or x y out vdd vss
* three-fin gate, six-fin inverter for a 48-fin switch gate
Nn1 outb x vss vss nmos_lvt l=20n nfin=3
Nn2 outb y vss vss nmos_lvt l=20n nfin=3
Np1 outb x p1 vdd pmos_lvt l=20n nfin=3
Np2 p1 y vdd vdd pmos_lvt l=20n nfin=3
Nin out outb vss vss nmos_lvt l=20n nfin=6
Nip out outb vdd vdd pmos_lvt l=20n nfin=6
Cw1 outb vss {0.15f*cspread*wires}
Cw2 out vss {0.15f*cspread*wires}
Cw3 p1 vss {0.15f*cspread*wires}
.ends dly_or

.subckt dly_inv in out vdd vss
* code pins only, one fin
Nn out in vss vss nmos_lvt l=20n nfin=1
Np out in vdd vdd pmos_lvt l=20n nfin=1
.ends dly_inv

.subckt dly_mux x0 x1 y sel selb vdd vss
* x0 when sel is low, x1 when high, two-fin pass gates
Nn0 x0 selb y vss nmos_lvt l=20n nfin=2
Np0 x0 sel y vdd pmos_lvt l=20n nfin=2
Nn1 x1 sel y vss nmos_lvt l=20n nfin=2
Np1 x1 selb y vdd pmos_lvt l=20n nfin=2
Cw1 y vss {0.15f*cspread*wires}
.ends dly_mux

.subckt dly_cell1 f fb rna rnb rpa rpb nbias pbias vdd vss
Nn dn nbias vss vss nmos_lvt l=20n nfin=1
Nna dn fb rna vss nmos_lvt l=20n nfin=2
Nnb dn f rnb vss nmos_lvt l=20n nfin=2
Np dp pbias vdd vdd pmos_lvt l=20n nfin=1
Npa dp f rpa vdd pmos_lvt l=20n nfin=2
Npb dp fb rpb vdd pmos_lvt l=20n nfin=2
Cw1 dn vss {0.15f*cspread*wires}
Cw2 dp vss {0.15f*cspread*wires}
.ends dly_cell1

.subckt dly_cell2 f fb rna rnb rpa rpb nbias pbias vdd vss
Nn dn nbias vss vss nmos_lvt l=20n nfin=2
Nna dn fb rna vss nmos_lvt l=20n nfin=4
Nnb dn f rnb vss nmos_lvt l=20n nfin=4
Np dp pbias vdd vdd pmos_lvt l=20n nfin=2
Npa dp f rpa vdd pmos_lvt l=20n nfin=4
Npb dp fb rpb vdd pmos_lvt l=20n nfin=4
Cw1 dn vss {0.15f*cspread*wires}
Cw2 dp vss {0.15f*cspread*wires}
.ends dly_cell2

.subckt dly_cell4 f fb rna rnb rpa rpb nbias pbias vdd vss
Nn dn nbias vss vss nmos_lvt l=20n nfin=4
Nna dn fb rna vss nmos_lvt l=20n nfin=8
Nnb dn f rnb vss nmos_lvt l=20n nfin=8
Np dp pbias vdd vdd pmos_lvt l=20n nfin=4
Npa dp f rpa vdd pmos_lvt l=20n nfin=8
Npb dp fb rpb vdd pmos_lvt l=20n nfin=8
Cw1 dn vss {0.15f*cspread*wires}
Cw2 dp vss {0.15f*cspread*wires}
.ends dly_cell4

.subckt dly_cell8 f fb rna rnb rpa rpb nbias pbias vdd vss
Nn dn nbias vss vss nmos_lvt l=20n nfin=8
Nna dn fb rna vss nmos_lvt l=20n nfin=16
Nnb dn f rnb vss nmos_lvt l=20n nfin=16
Np dp pbias vdd vdd pmos_lvt l=20n nfin=8
Npa dp f rpa vdd pmos_lvt l=20n nfin=16
Npb dp fb rpb vdd pmos_lvt l=20n nfin=16
Cw1 dn vss {0.15f*cspread*wires}
Cw2 dp vss {0.15f*cspread*wires}
.ends dly_cell8

.subckt dly_cell16 f fb rna rnb rpa rpb nbias pbias vdd vss
Nn dn nbias vss vss nmos_lvt l=20n nfin=16
Nna dn fb rna vss nmos_lvt l=20n nfin=32
Nnb dn f rnb vss nmos_lvt l=20n nfin=32
Np dp pbias vdd vdd pmos_lvt l=20n nfin=16
Npa dp f rpa vdd pmos_lvt l=20n nfin=32
Npb dp fb rpb vdd pmos_lvt l=20n nfin=32
Cw1 dn vss {0.15f*cspread*wires}
Cw2 dp vss {0.15f*cspread*wires}
.ends dly_cell16

