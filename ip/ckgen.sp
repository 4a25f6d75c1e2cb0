* ckgen
.subckt ckgen in ck ckb vdd vss
* input stage
Nan a in vss vss nmos_lvt l=20n nfin=6
Nap a in vdd vdd pmos_lvt l=20n nfin=8

* true side, first inverter
* 4 NMOS fins against 8 PMOS set the CK fall against the pass gate's CKB rise.
Nt1n t1 a vss vss nmos_lvt l=20n nfin=4
Nt1p t1 a vdd vdd pmos_lvt l=20n nfin=8

* complement side, an always-on pass gate in place of the inverter
* The NMOS passes the falling edge and is sized against Nt1p, the PMOS passes the rising edge
* and is sized against Nt1n. Two fins is the smallest NMOS that tunes in steps finer than 0.5 ps.
Ncgn a vdd c1 vss nmos_lvt l=20n nfin=2
Ncgp a vss c1 vdd pmos_lvt l=20n nfin=10

* cross-coupled pair on t1 and c1
Nx1n c1 t1 vss vss nmos_lvt l=20n nfin=2
Nx1p c1 t1 vdd vdd pmos_lvt l=20n nfin=2
Nx2n t1 c1 vss vss nmos_lvt l=20n nfin=2
Nx2p t1 c1 vdd vdd pmos_lvt l=20n nfin=2

* matched output stages
* Each edge of CK and CKB passes one NMOS and one PMOS edge here, so the two sides track over the corners.
Nt2n t2 t1 vss vss nmos_lvt l=20n nfin=4
Nt2p t2 t1 vdd vdd pmos_lvt l=20n nfin=6
Nc2n c2 c1 vss vss nmos_lvt l=20n nfin=4
Nc2p c2 c1 vdd vdd pmos_lvt l=20n nfin=6
Nt3n ck t2 vss vss nmos_lvt l=20n nfin=12
Nt3p ck t2 vdd vdd pmos_lvt l=20n nfin=16
Nc3n ckb c2 vss vss nmos_lvt l=20n nfin=12
Nc3p ckb c2 vdd vdd pmos_lvt l=20n nfin=16

* cross-coupled pair on the pins
* A third of the driver strength pulls the crossings together. Without it the CK fall to CKB rise
* skew spreads over 0.45 ps between the corners, with it over 0.15 ps.
Nx3n ckb ck vss vss nmos_lvt l=20n nfin=4
Nx3p ckb ck vdd vdd pmos_lvt l=20n nfin=4
Nx4n ck ckb vss vss nmos_lvt l=20n nfin=4
Nx4p ck ckb vdd vdd pmos_lvt l=20n nfin=4

Cw1 a vss {0.15f*cspread*wires}
Cw2 t1 vss {0.15f*cspread*wires}
Cw3 c1 vss {0.15f*cspread*wires}
Cw4 t2 vss {0.15f*cspread*wires}
Cw5 c2 vss {0.15f*cspread*wires}
.ends ckgen
