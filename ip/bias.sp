* bias
.subckt bias iref nbias pbias vdd vss
* reference diode, 5 uA a fin
Nref iref iref vss vss nmos_lvt l=20n nfin=4
Cw1 iref vss {0.15f*cspread*wires}

* filter toward the block mirrors
Rn iref nbias {2k*rspread}
Cn nbias vss {200f*cspread}

* PMOS rail from a matched sink
Nsink pd nbias vss vss nmos_lvt l=20n nfin=4
Npd pd pd vdd vdd pmos_lvt l=20n nfin=4
Rp pd pbias {2k*rspread}
Cp pbias vdd {200f*cspread}
Cw2 pd vss {0.15f*cspread*wires}
.ends bias
