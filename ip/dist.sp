* dist
.subckt dist in out vdd vss
* strobe driver
Nd1n d1 in vss vss nmos_lvt l=20n nfin=4
Nd1p d1 in vdd vdd pmos_lvt l=20n nfin=6
Nd2n out d1 vss vss nmos_lvt l=20n nfin=12
Nd2p out d1 vdd vdd pmos_lvt l=20n nfin=16
Cw1 d1 vss {0.15f*cspread*wires}

* distribution wire across the byte
Cwire out vss {4f*cspread*wires}

* the other seven bits' deskew inputs
Xb1 out vdd vss dist_load
Xb2 out vdd vss dist_load
Xb3 out vdd vss dist_load
Xb4 out vdd vss dist_load
Xb5 out vdd vss dist_load
Xb6 out vdd vss dist_load
Xb7 out vdd vss dist_load
.ends dist

* one idle deskew line, its input stage alone
.subckt dist_load in vdd vss
Nin x0 in vss vss nmos_lvt l=20n nfin=3
Nip x0 in vdd vdd pmos_lvt l=20n nfin=4
Cw0 x0 vss {0.15f*cspread*wires}
.ends dist_load
