* pad
.subckt pad pad vdd vss
* bond pad, bump and routing
Cpad pad vss {200f*cspread}

* ESD clamps, grounded-gate NMOS to vss and gate-to-vdd PMOS to vdd
* The 16-fin devices stand for the clamps' junction load and leakage, a few fF beside the 200 fF.
* They are not sized for a discharge current, which the predictive kit gives no model for.
Nesdn pad vss vss vss nmos_lvt l=20n nfin=16
Nesdp pad vdd vdd vdd pmos_lvt l=20n nfin=16
.ends pad
