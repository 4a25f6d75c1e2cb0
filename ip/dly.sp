* dly, strobe delay line
.subckt dly in out c0 c1 c2 f0 f1 f2 f3 f4 f5 nbias pbias vdd vss
* input inverter
Nibn inb in vss vss nmos_lvt l=20n nfin=2
Nibp inb in vdd vdd pmos_lvt l=20n nfin=2
Cw1 inb vss {0.15f*cspread*wires}

* starved chain, taps t0 to t8
xlead inb t0 nbias pbias vdd vss dly_tap
xtap1 t0 t1 nbias pbias vdd vss dly_tap
xtap2 t1 t2 nbias pbias vdd vss dly_tap
xtap3 t2 t3 nbias pbias vdd vss dly_tap
xtap4 t3 t4 nbias pbias vdd vss dly_tap
xtap5 t4 t5 nbias pbias vdd vss dly_tap
xtap6 t5 t6 nbias pbias vdd vss dly_tap
xtap7 t6 t7 nbias pbias vdd vss dly_tap
xtap8 t7 t8 nbias pbias vdd vss dly_tap
Cw2 t0 vss {0.15f*cspread*wires}
Cw3 t1 vss {0.15f*cspread*wires}
Cw4 t2 vss {0.15f*cspread*wires}
Cw5 t3 vss {0.15f*cspread*wires}
Cw6 t4 vss {0.15f*cspread*wires}
Cw7 t5 vss {0.15f*cspread*wires}
Cw8 t6 vss {0.15f*cspread*wires}
Cw9 t7 vss {0.15f*cspread*wires}
Cw10 t8 vss {0.15f*cspread*wires}

* tap buffers, three fins for one tree input each
xb0 t0 u0 vdd vss dly_inv nf=3
xb1 t1 u1 vdd vss dly_inv nf=3
xb2 t2 u2 vdd vss dly_inv nf=3
xb3 t3 u3 vdd vss dly_inv nf=3
xb4 t4 u4 vdd vss dly_inv nf=3
xb5 t5 u5 vdd vss dly_inv nf=3
xb6 t6 u6 vdd vss dly_inv nf=3
xb7 t7 u7 vdd vss dly_inv nf=3
xb8 t8 u8 vdd vss dly_inv nf=3

* coarse code complements
* c0b drives about 115 fins (even tree, role inputs, fine-code swap), hence 16 fins.
xc0 c0 c0b vdd vss dly_inv nf=16
xc1 c1 c1b vdd vss dly_inv nf=2
xc2 c2 c2b vdd vss dly_inv nf=1

* even tree, tap c + c0
xe0 u0 u2 e0 c0 c0b vdd vss dly_mux
xe1 u2 u4 e1 c0 c0b vdd vss dly_mux
xe2 u4 u6 e2 c0 c0b vdd vss dly_mux
xe3 u6 u8 e3 c0 c0b vdd vss dly_mux
xe01 e0 e1 e01 c1 c1b vdd vss dly_mux
xe23 e2 e3 e23 c1 c1b vdd vss dly_mux
xe e01 e23 even c2 c2b vdd vss dly_mux

* odd tree, tap c + 1 - c0
* The first level only passes its tap, so both trees have three pass gates in series.
xq0 u1 u1 q0 vss vdd vdd vss dly_mux
xq1 u3 u3 q1 vss vdd vdd vss dly_mux
xq2 u5 u5 q2 vss vdd vdd vss dly_mux
xq3 u7 u7 q3 vss vdd vdd vss dly_mux
xo01 q0 q1 o01 c1 c1b vdd vss dly_mux
xo23 q2 q3 o23 c1 c1b vdd vss dly_mux
xo o01 o23 odd c2 c2b vdd vss dly_mux
Cw11 even vss {0.15f*cspread*wires}
Cw12 odd vss {0.15f*cspread*wires}

* leg inputs, eight fins for four gate inputs of eight fins
xae even ae vdd vss dly_inv nf=8
xao odd ao vdd vss dly_inv nf=8

* leg drives, the leg on tap c leads
* A leg that lags closes its switch only once both inputs have switched. Both roles switch
* through the same device next to the output, so a leg keeps its delay when its role changes.
xdne ae ao c0b dne dneb vdd vss dly_dn
xdpe ae ao c0 dpe dpeb vdd vss dly_dp
xdno ao ae c0 dno dnob vdd vss dly_dn
xdpo ao ae c0b dpo dpob vdd vss dly_dp

* fine code, steering sense swapped on odd taps
* g = f xor c0, so no cell moves at a tap boundary, where f and c0 both flip.
xf0 f0 f0b vdd vss dly_inv nf=1
xf1 f1 f1b vdd vss dly_inv nf=1
xf2 f2 f2b vdd vss dly_inv nf=1
xf3 f3 f3b vdd vss dly_inv nf=2
xf4 f4 f4b vdd vss dly_inv nf=4
xf5 f5 f5b vdd vss dly_inv nf=8
xg0 f0 f0b g0 c0 c0b vdd vss dly_mux nf=1
xg1 f1 f1b g1 c0 c0b vdd vss dly_mux nf=1
xg2 f2 f2b g2 c0 c0b vdd vss dly_mux nf=1
xg3 f3 f3b g3 c0 c0b vdd vss dly_mux nf=2
xg4 f4 f4b g4 c0 c0b vdd vss dly_mux nf=4
xg5 f5 f5b g5 c0 c0b vdd vss dly_mux nf=8
xh0 f0b f0 g0b c0 c0b vdd vss dly_mux nf=1
xh1 f1b f1 g1b c0 c0b vdd vss dly_mux nf=1
xh2 f2b f2 g2b c0 c0b vdd vss dly_mux nf=1
xh3 f3b f3 g3b c0 c0b vdd vss dly_mux nf=2
xh4 f4b f4 g4b c0 c0b vdd vss dly_mux nf=4
xh5 f5b f5 g5b c0 c0b vdd vss dly_mux nf=8

* half-unit bias
* One mirror fin (5 uA) into a two-fin diode gives 2.5 uA a fin.
Nhn hn pbias vdd vdd pmos_lvt l=20n nfin=1
Nhnd hn hn vss vss nmos_lvt l=20n nfin=2
Nhp hp nbias vss vss nmos_lvt l=20n nfin=1
Nhpd hp hp vdd vdd pmos_lvt l=20n nfin=2
Cw13 hn vss {0.15f*cspread*wires}
Cw14 hp vss {0.15f*cspread*wires}

* blend DAC, cell k on the odd rails when g is high
* A unit is 2.5 uA, so the legs share 162.5 uA.
xdac0 g0 g0b rne rno rpe rpo hn hp vdd vss dly_cell n=1
xdac1 g1 g1b rne rno rpe rpo nbias pbias vdd vss dly_cell n=1
xdac2 g2 g2b rne rno rpe rpo nbias pbias vdd vss dly_cell n=2
xdac3 g3 g3b rne rno rpe rpo nbias pbias vdd vss dly_cell n=4
xdac4 g4 g4b rne rno rpe rpo nbias pbias vdd vss dly_cell n=8
xdac5 g5 g5b rne rno rpe rpo nbias pbias vdd vss dly_cell n=16

* unit cells, one on each leg
xunite vss vdd rne rno rpe rpo hn hp vdd vss dly_cell n=1
xunito vdd vss rne rno rpe rpo hn hp vdd vss dly_cell n=1

* dump switches
* Each rail is held at the far supply while its leg is open, which is where mix sits when the
* leg closes. The rail then carries no charge into mix that depends on its current.
Ndne rne dne vdd vdd pmos_lvt l=20n nfin=16
Ndno rno dno vdd vdd pmos_lvt l=20n nfin=16
Ndpe rpe dpe vss vss nmos_lvt l=20n nfin=16
Ndpo rpo dpo vss vss nmos_lvt l=20n nfin=16

* leg switches
* 48 NMOS fins hold the drop near 40 mV at 162.5 uA. The PMOS switches are smaller to keep
* the drain load on mix down.
Nsne mix dne rne vss nmos_lvt l=20n nfin=48
Nspe mix dpe rpe vdd pmos_lvt l=20n nfin=32
Nsno mix dno rno vss nmos_lvt l=20n nfin=48
Nspo mix dpo rpo vdd pmos_lvt l=20n nfin=32

* feedthrough dummies, half the switch, on the inverted drive
Nxne mix dneb mix vss nmos_lvt l=20n nfin=24
Nxno mix dnob mix vss nmos_lvt l=20n nfin=24
Nxpe mix dpeb mix vdd pmos_lvt l=20n nfin=16
Nxpo mix dpob mix vdd pmos_lvt l=20n nfin=16

* blend node
* 2 fF keeps the crossing after the lagging leg closes at f = 0.
Cmix mix vss {2f*cspread}
Cw15 mix vss {0.15f*cspread*wires}

* swing finishers, on only while both legs pull the same way
Nfn1 mix mixb fn1 vss nmos_lvt l=20n nfin=4
Nfn2 fn1 dne fn2 vss nmos_lvt l=20n nfin=4
Nfn3 fn2 dno vss vss nmos_lvt l=20n nfin=4
Nfp1 mix mixb fp1 vdd pmos_lvt l=20n nfin=4
Nfp2 fp1 dpe fp2 vdd pmos_lvt l=20n nfin=4
Nfp3 fp2 dpo vdd vdd pmos_lvt l=20n nfin=4

* output buffer, six fins drive the dist inverter
Nmxn mixb mix vss vss nmos_lvt l=20n nfin=3
Nmxp mixb mix vdd vdd pmos_lvt l=20n nfin=3
Nobn out mixb vss vss nmos_lvt l=20n nfin=6
Nobp out mixb vdd vdd pmos_lvt l=20n nfin=6
Cw16 mixb vss {0.15f*cspread*wires}
.ends dly

.subckt dly_tap in out nbias pbias vdd vss
xfirst in mid nbias pbias vdd vss dly_stage
xsecond mid out nbias pbias vdd vss dly_stage
Cw1 mid vss {0.15f*cspread*wires}
.ends dly_tap

.subckt dly_stage in out nbias pbias vdd vss
* six mirror fins, about 10 ps a stage at tt
Nsrc ns nbias vss vss nmos_lvt l=20n nfin=6
Nsw out in ns vss nmos_lvt l=20n nfin=2
Npsw out in ps vdd pmos_lvt l=20n nfin=2
Npsrc ps pbias vdd vdd pmos_lvt l=20n nfin=6
.ends dly_stage

.subckt dly_inv in out vdd vss nf=1
Nn out in vss vss nmos_lvt l=20n nfin={nf}
Np out in vdd vdd pmos_lvt l=20n nfin={nf}
Cw1 out vss {0.15f*cspread*wires}
.ends dly_inv

.subckt dly_mux x0 x1 y sel selb vdd vss nf=2
* x0 when sel is low
Nn0 x0 selb y vss nmos_lvt l=20n nfin={nf}
Np0 x0 sel y vdd pmos_lvt l=20n nfin={nf}
Nn1 x1 sel y vss nmos_lvt l=20n nfin={nf}
Np1 x1 selb y vdd pmos_lvt l=20n nfin={nf}
Cw1 y vss {0.15f*cspread*wires}
.ends dly_mux

.subckt dly_dn x y r out outb vdd vss
* out = x and (y or r), high closes the NMOS switch
Nx outb x n1 vss nmos_lvt l=20n nfin=8
Ny n1 y vss vss nmos_lvt l=20n nfin=8
Nr n1 r vss vss nmos_lvt l=20n nfin=8
Npx outb x vdd vdd pmos_lvt l=20n nfin=8
* 12 fins release a lagging leg at the leading edge, against the dummy on outb
Npy outb y p1 vdd pmos_lvt l=20n nfin=12
Npr p1 r vdd vdd pmos_lvt l=20n nfin=12
Nin out outb vss vss nmos_lvt l=20n nfin=12
Nip out outb vdd vdd pmos_lvt l=20n nfin=12
Cw1 outb vss {0.15f*cspread*wires}
Cw2 out vss {0.15f*cspread*wires}
.ends dly_dn

.subckt dly_dp x y rb out outb vdd vss
* out = x or (y and rb), low closes the PMOS switch
Nx outb x vss vss nmos_lvt l=20n nfin=8
* two fins keep the y-rb node small, since only the lagging role connects it to outb
Ny outb y n1 vss nmos_lvt l=20n nfin=2
Nr n1 rb vss vss nmos_lvt l=20n nfin=2
Npx p1 x vdd vdd pmos_lvt l=20n nfin=8
Npy outb y p1 vdd pmos_lvt l=20n nfin=8
Npr outb rb p1 vdd pmos_lvt l=20n nfin=8
* eight fins, so the NMOS switch of a leading leg opens before its PMOS switch closes
Nin out outb vss vss nmos_lvt l=20n nfin=8
Nip out outb vdd vdd pmos_lvt l=20n nfin=8
Cw1 outb vss {0.15f*cspread*wires}
Cw2 out vss {0.15f*cspread*wires}
.ends dly_dp

.subckt dly_cell g gb rne rno rpe rpo nbias pbias vdd vss n=1
* steering twice the mirror width, so the cell stays saturated
Nn dn nbias vss vss nmos_lvt l=20n nfin={n}
Nne dn gb rne vss nmos_lvt l=20n nfin={2*n}
Nno dn g rno vss nmos_lvt l=20n nfin={2*n}
Np dp pbias vdd vdd pmos_lvt l=20n nfin={n}
Npe dp g rpe vdd pmos_lvt l=20n nfin={2*n}
Npo dp gb rpo vdd pmos_lvt l=20n nfin={2*n}
Cw1 dn vss {0.15f*cspread*wires}
Cw2 dp vss {0.15f*cspread*wires}
.ends dly_cell
