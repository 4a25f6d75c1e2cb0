dsk delay against code
.include header.spice
.include cells.spice
.param kc=0
vd vdd 0 {vdd}
vin src 0 pulse(0 {vdd} 50p 15p 15p 151.67p 333.33p)
Nsn ina src 0 0 nmos_lvt l=20n nfin=4
Nsp ina src vdd vdd pmos_lvt l=20n nfin=6
Nbn in ina 0 0 nmos_lvt l=20n nfin=4
Nbp in ina vdd vdd pmos_lvt l=20n nfin=6
vk0 k0 0 {vdd*(floor(kc/1)-2*floor(kc/2))}
vk1 k1 0 {vdd*(floor(kc/2)-2*floor(kc/4))}
vk2 k2 0 {vdd*(floor(kc/4)-2*floor(kc/8))}
vk3 k3 0 {vdd*(floor(kc/8)-2*floor(kc/16))}
vk4 k4 0 {vdd*(floor(kc/16)-2*floor(kc/32))}
vk5 k5 0 {vdd*(floor(kc/32)-2*floor(kc/64))}
xd in out k0 k1 k2 k3 k4 k5 vdd 0 dsk
Nln lo out 0 0 nmos_lvt l=20n nfin=4
Nlp lo out vdd vdd pmos_lvt l=20n nfin=6
.tran 1p 2n 0 1p
.meas tran tr trig v(in) val={vdd/2} rise=4 targ v(out) val={vdd/2} rise=1 td=1060p
.meas tran tf trig v(in) val={vdd/2} fall=4 targ v(out) val={vdd/2} fall=1 td=1225p
.control
foreach k 0 1 31 32 62 63
alterparam kc=$k
reset
run
print tr tf
end
.endc
.end
