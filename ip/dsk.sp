* dsk
.subckt dsk in out k0 k1 k2 k3 k4 k5 vdd vss
* input stage, the load that dist sees
Ni0n x0 in vss vss nmos_lvt l=20n nfin=2
Ni0p x0 in vdd vdd pmos_lvt l=20n nfin=3

* two loaded stages, one inverting the other, so rising and falling edges slow alike
Ni1n x1 x0 vss vss nmos_lvt l=20n nfin=2
Ni1p x1 x0 vdd vdd pmos_lvt l=20n nfin=3
Ni2n x2 x1 vss vss nmos_lvt l=20n nfin=2
Ni2p x2 x1 vdd vdd pmos_lvt l=20n nfin=3
Xl1 x1 k0 k1 k2 k3 k4 k5 kb0 kb1 kb2 kb3 kb4 kb5 vss dsk_load
Xl2 x2 k0 k1 k2 k3 k4 k5 kb0 kb1 kb2 kb3 kb4 kb5 vss dsk_load

* code complements
Nkn0 kb0 k0 vss vss nmos_lvt l=20n nfin=1
Nkp0 kb0 k0 vdd vdd pmos_lvt l=20n nfin=1
Nkn1 kb1 k1 vss vss nmos_lvt l=20n nfin=1
Nkp1 kb1 k1 vdd vdd pmos_lvt l=20n nfin=1
Nkn2 kb2 k2 vss vss nmos_lvt l=20n nfin=1
Nkp2 kb2 k2 vdd vdd pmos_lvt l=20n nfin=1
Nkn3 kb3 k3 vss vss nmos_lvt l=20n nfin=1
Nkp3 kb3 k3 vdd vdd pmos_lvt l=20n nfin=1
Nkn4 kb4 k4 vss vss nmos_lvt l=20n nfin=1
Nkp4 kb4 k4 vdd vdd pmos_lvt l=20n nfin=1
Nkn5 kb5 k5 vss vss nmos_lvt l=20n nfin=1
Nkp5 kb5 k5 vdd vdd pmos_lvt l=20n nfin=1

* output buffer
Ni3n out x2 vss vss nmos_lvt l=20n nfin=3
Ni3p out x2 vdd vdd pmos_lvt l=20n nfin=4
Cw0 x0 vss {0.15f*cspread*wires}
Cw1 x1 vss {0.15f*cspread*wires}
Cw2 x2 vss {0.15f*cspread*wires}
.ends dsk

* binary-weighted switched MOS capacitors
* Gate capacitance is used rather than ideal capacitors, because it does not follow cspread and keeps the
* ss to ff delay ratio near that of the drivers alone.
.subckt dsk_load x k0 k1 k2 k3 k4 k5 kb0 kb1 kb2 kb3 kb4 kb5 vss
* An off unit has its capacitor node held at vss so that no node floats.
Ns0 x k0 m0 vss nmos_lvt l=20n nfin=1
Nc0 vss m0 vss vss nmos_lvt l=20n nfin=2
Nh0 m0 kb0 vss vss nmos_lvt l=20n nfin=1
Ns1 x k1 m1 vss nmos_lvt l=20n nfin=2
Nc1 vss m1 vss vss nmos_lvt l=20n nfin=4
Nh1 m1 kb1 vss vss nmos_lvt l=20n nfin=1
Ns2 x k2 m2 vss nmos_lvt l=20n nfin=4
Nc2 vss m2 vss vss nmos_lvt l=20n nfin=8
Nh2 m2 kb2 vss vss nmos_lvt l=20n nfin=1
Ns3 x k3 m3 vss nmos_lvt l=20n nfin=8
Nc3 vss m3 vss vss nmos_lvt l=20n nfin=16
Nh3 m3 kb3 vss vss nmos_lvt l=20n nfin=1
Ns4 x k4 m4 vss nmos_lvt l=20n nfin=16
Nc4 vss m4 vss vss nmos_lvt l=20n nfin=32
Nh4 m4 kb4 vss vss nmos_lvt l=20n nfin=1
Ns5 x k5 m5 vss nmos_lvt l=20n nfin=32
Nc5 vss m5 vss vss nmos_lvt l=20n nfin=64
Nh5 m5 kb5 vss vss nmos_lvt l=20n nfin=1
.ends dsk_load
