ckgen CK to CKB crossing skew with the slice loads
.include header.spice
.include cells.spice
.param per=166.67p
vd vdd 0 {vdd}

* strobe source through 100 ohm, shaped by a copy of the dsk output stages
vin src 0 pulse(0 {vdd} 50p 20p 20p {per/2-20p} {per})
rsrc src s0 {100*rspread}
Nsn s1 s0 0 0 nmos_lvt l=20n nfin=2
Nsp s1 s0 vdd vdd pmos_lvt l=20n nfin=3
Nbn in s1 0 0 nmos_lvt l=20n nfin=3
Nbp in s1 vdd vdd pmos_lvt l=20n nfin=4
Cws1 s1 0 {0.15f*cspread*wires}
Cwin in 0 {0.15f*cspread*wires}
xg in ck ckb vdd 0 ckgen
Cwck ck 0 {0.15f*cspread*wires}
Cwckb ckb 0 {0.15f*cspread*wires}

* sampler clock pin on each side, its 12-fin tail and four 2-fin reset devices
* An inverter stands in for them, because the tail and reset drains fall together when the clock rises.
Nsmen sme ck 0 0 nmos_lvt l=20n nfin=12
Nsmep sme ck vdd vdd pmos_lvt l=20n nfin=8
Nsmon smo ckb 0 0 nmos_lvt l=20n nfin=12
Nsmop smo ckb vdd vdd pmos_lvt l=20n nfin=8
Csme sme 0 {0.6f*cspread*wires}
Csmo smo 0 {0.6f*cspread*wires}

* demux clock buffer on each side, loaded with the gates its output drives
Ndmen dme ck 0 0 nmos_lvt l=20n nfin=2
Ndmep dme ck vdd vdd pmos_lvt l=20n nfin=2
Ndmon dmo ckb 0 0 nmos_lvt l=20n nfin=2
Ndmop dmo ckb vdd vdd pmos_lvt l=20n nfin=2
Nlmen lme dme 0 0 nmos_lvt l=20n nfin=14
Nlmep lme dme vdd vdd pmos_lvt l=20n nfin=14
Nlmon lmo dmo 0 0 nmos_lvt l=20n nfin=14
Nlmop lmo dmo vdd vdd pmos_lvt l=20n nfin=14
Cdme dme 0 {0.15f*cspread*wires}
Cdmo dmo 0 {0.15f*cspread*wires}

* duty detector filters
R1a ck fa1 {10k*rspread}
C1a fa1 0 {200f*cspread}
R2a fa1 fa {100k*rspread}
C2a fa 0 {20f*cspread}
R1b ckb fb1 {10k*rspread}
C1b fb1 0 {200f*cspread}
R2b fb1 fb {100k*rspread}
C2b fb 0 {20f*cspread}

.tran 0.5p 1.2n 0 0.5p
.meas tran tend find time at=1.2n
.meas tran skew_rise_5 trig v(ck) val={vdd/2} rise=5 targ v(ckb) val={vdd/2} fall=5
.meas tran skew_fall_5 trig v(ck) val={vdd/2} fall=5 targ v(ckb) val={vdd/2} rise=5
.meas tran skew_rise_6 trig v(ck) val={vdd/2} rise=6 targ v(ckb) val={vdd/2} fall=6
.meas tran skew_fall_6 trig v(ck) val={vdd/2} fall=6 targ v(ckb) val={vdd/2} rise=6
.meas tran delay_rise trig v(in) val={vdd/2} rise=5 targ v(ck) val={vdd/2} rise=5
.meas tran ck_high trig v(ck) val={vdd/2} rise=5 targ v(ck) val={vdd/2} fall=5
.meas tran ck_period trig v(ck) val={vdd/2} rise=5 targ v(ck) val={vdd/2} rise=6
.meas tran idd avg i(vd) from=0.5n to=1.2n
.end
