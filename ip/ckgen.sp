* ckgen
.subckt ckgen in ck ckb vdd vss
* input stage
Nan a in vss vss nmos_lvt l=20n nfin=3
Nap a in vdd vdd pmos_lvt l=20n nfin=4

* true side, two inverters
Nt1n t1 a vss vss nmos_lvt l=20n nfin=3
Nt1p t1 a vdd vdd pmos_lvt l=20n nfin=4

* complement side, a transmission gate in place of the first inverter
* The gate is always on; it matches the inverter's delay so that CK and CKB cross together.
Ncgn a vdd c1 vss nmos_lvt l=20n nfin=3
Ncgp a vss c1 vdd pmos_lvt l=20n nfin=4

* cross-coupled pair, pulls the two halves into step
Nx1n c1 t1 vss vss nmos_lvt l=20n nfin=1
Nx1p c1 t1 vdd vdd pmos_lvt l=20n nfin=1
Nx2n t1 c1 vss vss nmos_lvt l=20n nfin=1
Nx2p t1 c1 vdd vdd pmos_lvt l=20n nfin=1

* pin drivers, sized for a sampler clock input, a demux and the detector filter
Nt2n t2 t1 vss vss nmos_lvt l=20n nfin=4
Nt2p t2 t1 vdd vdd pmos_lvt l=20n nfin=6
Nt3n ck t2 vss vss nmos_lvt l=20n nfin=12
Nt3p ck t2 vdd vdd pmos_lvt l=20n nfin=16
Nc2n c2 c1 vss vss nmos_lvt l=20n nfin=4
Nc2p c2 c1 vdd vdd pmos_lvt l=20n nfin=6
Nc3n ckb c2 vss vss nmos_lvt l=20n nfin=12
Nc3p ckb c2 vdd vdd pmos_lvt l=20n nfin=16
Cw1 a vss {0.15f*cspread*wires}
Cw2 t1 vss {0.15f*cspread*wires}
Cw3 c1 vss {0.15f*cspread*wires}
Cw4 t2 vss {0.15f*cspread*wires}
Cw5 c2 vss {0.15f*cspread*wires}
.ends ckgen
