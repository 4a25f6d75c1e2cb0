* pad
.subckt pad pad vdd vss
* bond pad, bump and routing
Cpad pad vss {200f*cspread}

* ESD clamps, grounded-gate NMOS to vss and gate-to-vdd PMOS to vdd
* Wide enough to carry a clamp current, yet they add only a few fF to the 200 fF.
Nesdn pad vss vss vss nmos_lvt l=20n nfin=16
Nesdp pad vdd vdd vdd pmos_lvt l=20n nfin=16
.ends pad
