* gate
.subckt gate dqs en cont f0 f1 f2 f3 f4 bl32 out run vdd vss
* buffer the enable
* Both fan out to the clears of 31 delay cells, two latches and five flops, hence 4 fins.
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=4
Nenbn enb en vss vss nmos_lvt l=20n nfin=4
Nenrp enr enb vdd vdd pmos_lvt l=20n nfin=4
Nenrn enr enb vss vss nmos_lvt l=20n nfin=4
Cw1 enb vss {0.15f*cspread*wires}
Cw2 enr vss {0.15f*cspread*wires}

* invert the code
xfb0 f0 fb0 vdd vss gate_inv
xfb1 f1 fb1 vdd vss gate_inv
xfb2 f2 fb2 vdd vss gate_inv
xfb3 f3 fb3 vdd vss gate_inv
xfb4 f4 fb4 vdd vss gate_inv

* delay en by the code, binary sections of unit cells with a bypass each
* The first cell of a section takes a sharp edge from the mux, where the others take the slow
* edge of a cell, so its lead resistor is larger to give every cell the same delay.
* section 0, 1 cell
xd0_1 enr enr enb d0_1 vdd vss gate_cell lead=17k
xm0 d0_1 enr f0 fb0 s1 vdd vss gate_mux
* section 1, 2 cells
xd1_1 s1 enr enb d1_1 vdd vss gate_cell lead=17k
xd1_2 d1_1 enr enb d1_2 vdd vss gate_cell
xm1 d1_2 s1 f1 fb1 s2 vdd vss gate_mux
* section 2, 4 cells
xd2_1 s2 enr enb d2_1 vdd vss gate_cell lead=17k
xd2_2 d2_1 enr enb d2_2 vdd vss gate_cell
xd2_3 d2_2 enr enb d2_3 vdd vss gate_cell
xd2_4 d2_3 enr enb d2_4 vdd vss gate_cell
xm2 d2_4 s2 f2 fb2 s3 vdd vss gate_mux
* section 3, 8 cells
xd3_1 s3 enr enb d3_1 vdd vss gate_cell lead=17k
xd3_2 d3_1 enr enb d3_2 vdd vss gate_cell
xd3_3 d3_2 enr enb d3_3 vdd vss gate_cell
xd3_4 d3_3 enr enb d3_4 vdd vss gate_cell
xd3_5 d3_4 enr enb d3_5 vdd vss gate_cell
xd3_6 d3_5 enr enb d3_6 vdd vss gate_cell
xd3_7 d3_6 enr enb d3_7 vdd vss gate_cell
xd3_8 d3_7 enr enb d3_8 vdd vss gate_cell
xm3 d3_8 s3 f3 fb3 s4 vdd vss gate_mux
* section 4, 16 cells
xd4_1 s4 enr enb d4_1 vdd vss gate_cell lead=17k
xd4_2 d4_1 enr enb d4_2 vdd vss gate_cell
xd4_3 d4_2 enr enb d4_3 vdd vss gate_cell
xd4_4 d4_3 enr enb d4_4 vdd vss gate_cell
xd4_5 d4_4 enr enb d4_5 vdd vss gate_cell
xd4_6 d4_5 enr enb d4_6 vdd vss gate_cell
xd4_7 d4_6 enr enb d4_7 vdd vss gate_cell
xd4_8 d4_7 enr enb d4_8 vdd vss gate_cell
xd4_9 d4_8 enr enb d4_9 vdd vss gate_cell
xd4_10 d4_9 enr enb d4_10 vdd vss gate_cell
xd4_11 d4_10 enr enb d4_11 vdd vss gate_cell
xd4_12 d4_11 enr enb d4_12 vdd vss gate_cell
xd4_13 d4_12 enr enb d4_13 vdd vss gate_cell
xd4_14 d4_13 enr enb d4_14 vdd vss gate_cell
xd4_15 d4_14 enr enb d4_15 vdd vss gate_cell
xd4_16 d4_15 enr enb d4_16 vdd vss gate_cell
xm4 d4_16 s4 f4 fb4 s5 vdd vss gate_mux

* square up the armed level
xar1 s5 armedb vdd vss gate_inv
xar2 armedb armed vdd vss gate_inv

* invert dqs for the latches
xdqsb dqs dqsb vdd vss gate_inv

* open and close only while dqs is low
xopen armed dqs dqsb enr opened vdd vss gate_latch
xwd armedb stop wind vdd vss gate_nor2
xwin wind dqs dqsb enr window vdd vss gate_latch

* drive run
xrun1 opened runb vdd vss gate_inv
* 2 fins for the two demux reset inverters of 2 fins each
Nrunp run runb vdd vdd pmos_lvt l=20n nfin=2
Nrunn run runb vss vss nmos_lvt l=20n nfin=2

* gate the strobe
* dqs sits next to the output in the stack, and the stack is doubled to match the single pull-up.
Ngp1 gated dqs vdd vdd pmos_lvt l=20n nfin=2
Ngp2 gated window vdd vdd pmos_lvt l=20n nfin=2
Ngn1 gated dqs gmid vss nmos_lvt l=20n nfin=4
Ngn2 gmid window vss vss nmos_lvt l=20n nfin=4
Cw3 gated vss {0.15f*cspread*wires}

* drive out, 4 fins for the dcc input inverter of 4 fins
Noutp out gated vdd vdd pmos_lvt l=20n nfin=4
Noutn out gated vss vss nmos_lvt l=20n nfin=4

* count falling edges of out with a ripple of toggle flops
xcnt gated count vdd vss gate_inv
xq0 count enr enb q0 qb0 vdd vss gate_tff
xq1 q0 enr enb q1 qb1 vdd vss gate_tff
xq2 q1 enr enb q2 qb2 vdd vss gate_tff
xq3 q2 enr enb q3 qb3 vdd vss gate_tff
xq4 q3 enr enb q4 qb4 vdd vss gate_tff

* stop after 16 edges, or 24 with bl32, unless cont
* Count 16 ripples q3 low before q4 rises, so q4 and q3 never overlap on the way to 24.
xcontb cont contb vdd vss gate_inv
xlong qb3 bl32 long vdd vss gate_nand2
xstopb q4 long contb stopb vdd vss gate_nand3
xstop stopb stop vdd vss gate_inv
.ends gate

* inverter, minimum size for single-gate loads
.subckt gate_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1
Nn y a vss vss nmos_lvt l=20n nfin=1
Cw1 y vss {0.15f*cspread*wires}
.ends gate_inv

* two-input nand, minimum size
.subckt gate_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1
Npb y b vdd vdd pmos_lvt l=20n nfin=1
Nna y a mid vss nmos_lvt l=20n nfin=1
Nnb mid b vss vss nmos_lvt l=20n nfin=1
Cw1 y vss {0.15f*cspread*wires}
.ends gate_nand2

* three-input nand, minimum size
.subckt gate_nand3 a b c y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1
Npb y b vdd vdd pmos_lvt l=20n nfin=1
Npc y c vdd vdd pmos_lvt l=20n nfin=1
Nna y a mid1 vss nmos_lvt l=20n nfin=1
Nnb mid1 b mid2 vss nmos_lvt l=20n nfin=1
Nnc mid2 c vss vss nmos_lvt l=20n nfin=1
Cw1 y vss {0.15f*cspread*wires}
.ends gate_nand3

* two-input nor, minimum size
.subckt gate_nor2 a b y vdd vss
Npa mid a vdd vdd pmos_lvt l=20n nfin=1
Npb y b mid vdd pmos_lvt l=20n nfin=1
Nna y a vss vss nmos_lvt l=20n nfin=1
Nnb y b vss vss nmos_lvt l=20n nfin=1
Cw1 y vss {0.15f*cspread*wires}
.ends gate_nor2

* unit delay cell, cleared while enr is low
* Most of the delay is the resistors into gate capacitance of both device types, which spreads
* less over the corners than an ideal capacitor and keeps the capacitance flat over the swing.
.subckt gate_cell a enr enb y vdd vss lead=14k
* 14k into 8 fins a side gives about 59 ps a cell at tt, and the 8 fins swamp the wire load.
Np1 x0 a vdd vdd pmos_lvt l=20n nfin=1
Nn1 x0 a vss vss nmos_lvt l=20n nfin=1
R1 x0 x {lead*rspread}
Ncxn vss x vss vss nmos_lvt l=20n nfin=8
Ncxp vdd x vdd vdd pmos_lvt l=20n nfin=8
* one fin clears the node within a cell time
Nrx x enr vdd vdd pmos_lvt l=20n nfin=1

Np2 y0 x vdd vdd pmos_lvt l=20n nfin=1
Nn2 y0 x vss vss nmos_lvt l=20n nfin=1
R2 y0 y {14k*rspread}
Ncyn vss y vss vss nmos_lvt l=20n nfin=8
Ncyp vdd y vdd vdd pmos_lvt l=20n nfin=8
Nry y enb vss vss nmos_lvt l=20n nfin=1
Cw1 x0 vss {0.15f*cspread*wires}
Cw2 x vss {0.15f*cspread*wires}
Cw3 y0 vss {0.15f*cspread*wires}
Cw4 y vss {0.15f*cspread*wires}
.ends gate_cell

* two-way select, a when s is high
* Both inputs see the same nand, so a section and its bypass differ only by the cells.
.subckt gate_mux a b s sb y vdd vss
xna a s na vdd vss gate_nand2
xnb b sb nb vdd vss gate_nand2
xy na nb y vdd vss gate_nand2
.ends gate_mux

* latch, transparent while ck is low, cleared while clrn is low, minimum size
.subckt gate_latch d ck ckb clrn q vdd vss
Npi d ck m vdd pmos_lvt l=20n nfin=1
Nni d ckb m vss nmos_lvt l=20n nfin=1
xclr m clrn qb vdd vss gate_nand2
xq qb q vdd vss gate_inv
Npf q ckb m vdd pmos_lvt l=20n nfin=1
Nnf q ck m vss nmos_lvt l=20n nfin=1
Cw1 m vss {0.15f*cspread*wires}
.ends gate_latch

* toggle flop on the falling clock edge, cleared while clrn is low, minimum size
.subckt gate_tff c clrn clr q qb vdd vss
xcb c cb vdd vss gate_inv

* master, open while c is high
Npm qb cb m vdd pmos_lvt l=20n nfin=1
Nnm qb c m vss nmos_lvt l=20n nfin=1
xmb m clrn mb vdd vss gate_nand2
xmf mb mf vdd vss gate_inv
Npmf mf c m vdd pmos_lvt l=20n nfin=1
Nnmf mf cb m vss nmos_lvt l=20n nfin=1

* slave, open while c is low
Nps mb c s vdd pmos_lvt l=20n nfin=1
Nns mb cb s vss nmos_lvt l=20n nfin=1
xq s clr q vdd vss gate_nor2
xqb q qb vdd vss gate_inv
Npsf qb cb s vdd pmos_lvt l=20n nfin=1
Nnsf qb c s vss nmos_lvt l=20n nfin=1
Cw1 m vss {0.15f*cspread*wires}
Cw2 s vss {0.15f*cspread*wires}
.ends gate_tff
