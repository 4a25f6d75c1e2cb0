rxdqs duty and delay, long-mode levels
.include header.spice
.include cells.spice
.param vlo=0 vhi=0.39 per=166.67p tr=40p duty=0.5
vd vdd 0 {vdd}
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd 0 bias

* strobe pair through 25 ohm, the driver and termination in parallel
vt st 0 pulse({vlo} {vhi} 0 {tr} {tr} {duty*per-tr} {per})
vc sc 0 pulse({vhi} {vlo} 0 {tr} {tr} {duty*per-tr} {per})
rt st inp 25
rc sc inn 25
cpt inp 0 200f
cpc inn 0 200f
xdut inp inn out nbias vdd 0 rxdqs

* next stage, the gate input
Nl1 lo out 0 0 nmos_lvt l=20n nfin=4
Nl2 lo out vdd vdd pmos_lvt l=20n nfin=6
Cwout out 0 {0.15f*cspread*wires}
.tran 1p 3n 0 1p
.meas tran thi trig v(out) val={vdd/2} rise=10 targ v(out) val={vdd/2} fall=10
.meas tran tper trig v(out) val={vdd/2} rise=10 targ v(out) val={vdd/2} rise=11
.meas tran duty_pct param='100*thi/tper'
.meas tran tdel trig v(inp) val={(vlo+vhi)/2} rise=10 targ v(out) val={vdd/2} rise=10
.meas tran idd avg i(vd) from=1n to=3n
.end
