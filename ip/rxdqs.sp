* rxdqs
.subckt rxdqs inp inn out nbias vdd vss
* NMOS pair, for the short mode's mid-rail common mode
Nn1 an inp tn vss nmos_lvt l=20n nfin=8
Nn2 ap inn tn vss nmos_lvt l=20n nfin=8
* 16 fins on nbias give about 80 uA
Ntn tn nbias vss vss nmos_lvt l=20n nfin=16

* PMOS pair, for the long mode's 0.19 V common mode
Np1 an inp tp vdd pmos_lvt l=20n nfin=10
Np2 ap inn tp vdd pmos_lvt l=20n nfin=10
Ntp tp pbl vdd vdd pmos_lvt l=20n nfin=16

* local PMOS bias from nbias
Nbn pbl nbias vss vss nmos_lvt l=20n nfin=4
Nbp pbl pbl vdd vdd pmos_lvt l=20n nfin=4

* Thevenin loads at mid-rail, shared by both pairs
* 2 kohm seen from each node keeps the pole near 16 GHz with the inverter loads.
Rpu1 an vdd {4.6k*rspread}
Rpd1 an vss {4k*rspread}
Rpu2 ap vdd {4.6k*rspread}
Rpd2 ap vss {4k*rspread}

* slicers on both sides, cross-coupled to keep the edges complementary
Ns1n bn an vss vss nmos_lvt l=20n nfin=3
Ns1p bn an vdd vdd pmos_lvt l=20n nfin=4
Ns2n bp ap vss vss nmos_lvt l=20n nfin=3
Ns2p bp ap vdd vdd pmos_lvt l=20n nfin=4
Nx1n bp bn vss vss nmos_lvt l=20n nfin=2
Nx1p bp bn vdd vdd pmos_lvt l=20n nfin=2
Nx2n bn bp vss vss nmos_lvt l=20n nfin=2
Nx2p bn bp vdd vdd pmos_lvt l=20n nfin=2

* output buffer, out high while inp is above inn
No1n co bn vss vss nmos_lvt l=20n nfin=4
No1p co bn vdd vdd pmos_lvt l=20n nfin=6
No2n out co vss vss nmos_lvt l=20n nfin=8
No2p out co vdd vdd pmos_lvt l=20n nfin=12
Nd1n cd bp vss vss nmos_lvt l=20n nfin=4
Nd1p cd bp vdd vdd pmos_lvt l=20n nfin=6

Cw1 an vss {0.15f*cspread*wires}
Cw2 ap vss {0.15f*cspread*wires}
Cw3 tn vss {0.15f*cspread*wires}
Cw4 tp vss {0.15f*cspread*wires}
Cw5 pbl vss {0.15f*cspread*wires}
Cw6 bn vss {0.15f*cspread*wires}
Cw7 bp vss {0.15f*cspread*wires}
Cw8 co vss {0.15f*cspread*wires}
Cw9 cd vss {0.15f*cspread*wires}
.ends rxdqs
