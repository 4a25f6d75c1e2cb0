* device sweeps, one fin at l=20n
.include header.spice
.csparam vsupply = {vdd}

* nmos_lvt at vdd/2 and at 50 mV
Vgn gn 0 0
Vdsat_n dsatn 0 {vdd/2}
Vdlin_n dlinn 0 50m
Nsat_n dsatn gn 0 0 nmos_lvt l=20n nfin=1
Nlin_n dlinn gn 0 0 nmos_lvt l=20n nfin=1

* pmos_lvt with the source on the supply and Vgp as VSG
Vtop top 0 {vdd}
Vgp top gp 0
Vdsat_p dsatp 0 {vdd/2}
Vdlin_p dlinp 0 {vdd-50m}
Nsat_p dsatp gp top top pmos_lvt l=20n nfin=1
Nlin_p dlinp gp top top pmos_lvt l=20n nfin=1

.control
set wr_singlescale
set wr_vecnames
set wr_scale_prec = 6
save @nsat_n[ids] @nsat_n[gm] @nsat_n[cgg] @nlin_n[ids] @nsat_p[ids] @nsat_p[gm] @nsat_p[cgg] @nlin_p[ids]

* sweep VGS in 1 mV steps
dc vgn 0 $&vsupply 1m
wrdata nmos_lvt.dat @nsat_n[ids] @nsat_n[gm] @nsat_n[cgg] @nlin_n[ids]
dc vgp 0 $&vsupply 1m
wrdata pmos_lvt.dat @nsat_p[ids] @nsat_p[gm] @nsat_p[cgg] @nlin_p[ids]
.endc
.end
