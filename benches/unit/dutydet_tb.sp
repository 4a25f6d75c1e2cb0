dutydet decision at 49 % and 51 %
.include header.spice
.include cells.spice
.param dck=0.49 per=166.67p
vd vdd 0 {vdd}
vck ck0 0 pulse(0 {vdd} 0 10p 10p {dck*per-10p} {per})
vckb ckb0 0 pulse({vdd} 0 0 10p 10p {dck*per-10p} {per})
Nan ck ck0x 0 0 nmos_lvt l=20n nfin=4
Nap ck ck0x vdd vdd pmos_lvt l=20n nfin=6
Nbn ckb ckb0x 0 0 nmos_lvt l=20n nfin=4
Nbp ckb ckb0x vdd vdd pmos_lvt l=20n nfin=6
Nan0 ck0x ck0 0 0 nmos_lvt l=20n nfin=4
Nap0 ck0x ck0 vdd vdd pmos_lvt l=20n nfin=6
Nbn0 ckb0x ckb0 0 0 nmos_lvt l=20n nfin=4
Nbp0 ckb0x ckb0 vdd vdd pmos_lvt l=20n nfin=6
vclk clk 0 pulse(0 {vdd} 20n 20p 20p 640p 1333p)
vch chop 0 0
xd ck ckb clk chop up vdd 0 dutydet
.tran 2p 24n 0 2p
.meas tran upv find v(up) at=23.9n
.meas tran vfa find v(xd.fa) at=19.9n
.meas tran vfb find v(xd.fb) at=19.9n
.end
