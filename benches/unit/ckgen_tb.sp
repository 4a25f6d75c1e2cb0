ckgen skew and split
.include header.spice
.include cells.spice
vd vdd 0 {vdd}
vin src 0 pulse(0 {vdd} 50p 15p 15p 68p 166.67p)
Nsn ina src 0 0 nmos_lvt l=20n nfin=4
Nsp ina src vdd vdd pmos_lvt l=20n nfin=6
Nbn in ina 0 0 nmos_lvt l=20n nfin=4
Nbp in ina vdd vdd pmos_lvt l=20n nfin=6
xg in ck ckb vdd 0 ckgen
* loads, a sampler clock pin and a demux clock stand-in
Nl1n l1 ck 0 0 nmos_lvt l=20n nfin=12
Nl1p l1 ck vdd vdd pmos_lvt l=20n nfin=12
Nl2n l2 ckb 0 0 nmos_lvt l=20n nfin=12
Nl2p l2 ckb vdd vdd pmos_lvt l=20n nfin=12
.tran 1p 1n 0 2p
.meas tran skr trig v(ck) val={vdd/2} rise=4 targ v(ckb) val={vdd/2} fall=4
.meas tran skf trig v(ck) val={vdd/2} fall=4 targ v(ckb) val={vdd/2} rise=4
.meas tran ckr trig v(ck) val={vdd/2} rise=4 targ v(ckb) val={vdd/2} rise=4
.meas tran dl trig v(in) val={vdd/2} rise=4 targ v(ck) val={vdd/2} rise=4
.end
