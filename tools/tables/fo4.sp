* fanout-of-four inverter chains
.include header.spice

.subckt fo4_inverter in out supply nfin_n=1 nfin_p=1
Npull_up out in supply supply pmos_lvt l=20n nfin={nfin_p}
Npull_down out in 0 0 nmos_lvt l=20n nfin={nfin_n}
.ends fo4_inverter

* supply and a 15 ps input pulse
Vsupply supply 0 {vdd}
Vin a0 0 pulse(0 {vdd} 20p 15p 15p 300p 1n)
Vin_b b0 0 pulse(0 {vdd} 20p 15p 15p 300p 1n)

* one fin each, each stage four times the last
Xa1 a0 a1 supply fo4_inverter nfin_n=1 nfin_p=1
Xa2 a1 a2 supply fo4_inverter nfin_n=4 nfin_p=4
Xa3 a2 a3 supply fo4_inverter nfin_n=16 nfin_p=16
Xa4 a3 a4 supply fo4_inverter nfin_n=64 nfin_p=64
Xa5 a4 a5 supply fo4_inverter nfin_n=256 nfin_p=256

* two NMOS and three PMOS fins
Xb1 b0 b1 supply fo4_inverter nfin_n=2 nfin_p=3
Xb2 b1 b2 supply fo4_inverter nfin_n=8 nfin_p=12
Xb3 b2 b3 supply fo4_inverter nfin_n=32 nfin_p=48
Xb4 b3 b4 supply fo4_inverter nfin_n=128 nfin_p=192
Xb5 b4 b5 supply fo4_inverter nfin_n=512 nfin_p=768

.control
set wr_singlescale
set wr_vecnames
tran 0.2p 600p 0 1p
wrdata fo4.dat v(supply) v(a1) v(a2) v(a3) v(b1) v(b2) v(b3)
.endc
.end
