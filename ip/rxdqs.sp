* rxdqs
.subckt rxdqs inp inn out nbias vdd vss
* NMOS pair for the short mode
* 48 tail fins give about 240 uA, enough gm for the 6 GHz swing through the lossy channel.
Nn1 an inp tn vss nmos_lvt l=20n nfin=24
Nn2 ap inn tn vss nmos_lvt l=20n nfin=24
Ntn tn nbias vss vss nmos_lvt l=20n nfin=48

* PMOS pair for the long mode
* 30 fins against 24 make up for the weaker PMOS fin.
Np1 an inp tp vdd pmos_lvt l=20n nfin=30
Np2 ap inn tp vdd pmos_lvt l=20n nfin=30
Ntp tp pbl vdd vdd pmos_lvt l=20n nfin=48

* local PMOS bias from nbias
Nbn pbl nbias vss vss nmos_lvt l=20n nfin=4
Nbp pbl pbl vdd vdd pmos_lvt l=20n nfin=4

* Thevenin loads, 710 ohm to 0.33 V
* They hold the outputs near mid-rail in both modes, where the second stage has both pairs on,
* and keep the first pole above 14 GHz.
Rpu1 an vdd {1.53k*rspread}
Rpd1 an vss {1.33k*rspread}
Rpu2 ap vdd {1.53k*rspread}
Rpd2 ap vss {1.33k*rspread}

* self-biased second stage, bias taken from the ap side
* The tails follow the common mode of an and ap, so the output ob is set by an - ap alone.
* PMOS fins are 1.5 times the NMOS fins for equal rise and fall.
Nstp sp ba vdd vdd pmos_lvt l=20n nfin=24
Nstn sn ba vss vss nmos_lvt l=20n nfin=16
Nsp1 ba ap sp vdd pmos_lvt l=20n nfin=12
Nsp2 ob an sp vdd pmos_lvt l=20n nfin=12
Nsn1 ba ap sn vss nmos_lvt l=20n nfin=8
Nsn2 ob an sn vss nmos_lvt l=20n nfin=8

* output buffer, sized up 1.5 a stage toward the gate input
Ni1n oc ob vss vss nmos_lvt l=20n nfin=6
Ni1p oc ob vdd vdd pmos_lvt l=20n nfin=9
Ni2n out oc vss vss nmos_lvt l=20n nfin=8
Ni2p out oc vdd vdd pmos_lvt l=20n nfin=12

Cw1 an vss {0.15f*cspread*wires}
Cw2 ap vss {0.15f*cspread*wires}
Cw3 tn vss {0.15f*cspread*wires}
Cw4 tp vss {0.15f*cspread*wires}
Cw5 pbl vss {0.15f*cspread*wires}
Cw6 sp vss {0.15f*cspread*wires}
Cw7 sn vss {0.15f*cspread*wires}
Cw8 ba vss {0.15f*cspread*wires}
Cw9 ob vss {0.15f*cspread*wires}
Cw10 oc vss {0.15f*cspread*wires}
.ends rxdqs
