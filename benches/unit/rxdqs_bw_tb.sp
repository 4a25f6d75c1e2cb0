rxdqs first-stage bandwidth from 1 GHz and 14 GHz tones
.include header.spice
.include cells.spice
.option gmin=1e-10 method=gear
.param vcm=0.195 va=5m
vd vdd 0 {vdd}
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd 0 bias

* 1 GHz reference tone, 10 mV differential peak
vlt slt 0 sin({vcm} {va} 1g)
vlc slc 0 sin({vcm} {-va} 1g)
rlt slt lp 25
rlc slc ln 25
xlow lp ln lout nbias vdd 0 rxdqs
Nll1 llo lout 0 0 nmos_lvt l=20n nfin=4
Nll2 llo lout vdd vdd pmos_lvt l=20n nfin=6

* 14 GHz tone
vht sht 0 sin({vcm} {va} 14g)
vhc shc 0 sin({vcm} {-va} 14g)
rht sht hp 25
rhc shc hn 25
xhigh hp hn hout nbias vdd 0 rxdqs
Nhl1 hlo hout 0 0 nmos_lvt l=20n nfin=4
Nhl2 hlo hout vdd vdd pmos_lvt l=20n nfin=6

* first-stage outputs
bdl dl 0 v=v(xlow.ap)-v(xlow.an)
bdh dh 0 v=v(xhigh.ap)-v(xhigh.an)

.tran 0.5p 3n 0 0.5p
.meas tran low_pp pp v(dl) from=2n to=3n
.meas tran high_pp pp v(dh) from=2n to=3n
.meas tran gain_low param='low_pp/(4*va)'
.meas tran droop14_db param='20*log10(high_pp/low_pp)'
.end
