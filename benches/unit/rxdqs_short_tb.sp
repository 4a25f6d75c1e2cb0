rxdqs through the short DQS channel, input duty stepped from 40 to 60 %
.include header.spice
.include cells.spice
* channel ladder from make channels, linked into the run folder by tools/spice-run
.include channels/chan_short_dqs.sp
.option gmin=1e-10 method=gear

* supplies and bias
vd vdd 0 {vdd}
vq vddq 0 {vdd}
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd 0 bias

* strobe at the DRAM, 4 periods at 50 %, 8 periods at each duty, 4 periods at 50 %
vst st0 0 pwl(
+ 0.00p 0 20.00p {vdd} 83.34p {vdd} 103.33p 0 166.67p 0 186.67p {vdd}
+ 250.00p {vdd} 270.00p 0 333.34p 0 353.34p {vdd} 416.68p {vdd} 436.68p 0
+ 500.01p 0 520.01p {vdd} 583.35p {vdd} 603.35p 0 666.68p 0 686.68p {vdd}
+ 733.35p {vdd} 753.35p 0 833.35p 0 853.35p {vdd} 900.02p {vdd} 920.02p 0
+ 1000.02p 0 1020.02p {vdd} 1066.69p {vdd} 1086.69p 0 1166.69p 0 1186.69p {vdd}
+ 1233.36p {vdd} 1253.36p 0 1333.36p 0 1353.36p {vdd} 1400.03p {vdd} 1420.03p 0
+ 1500.03p 0 1520.03p {vdd} 1566.70p {vdd} 1586.70p 0 1666.70p 0 1686.70p {vdd}
+ 1733.37p {vdd} 1753.37p 0 1833.37p 0 1853.37p {vdd} 1900.04p {vdd} 1920.04p 0
+ 2000.04p 0 2020.04p {vdd} 2075.04p {vdd} 2095.04p 0 2166.71p 0 2186.71p {vdd}
+ 2241.71p {vdd} 2261.71p 0 2333.38p 0 2353.38p {vdd} 2408.38p {vdd} 2428.38p 0
+ 2500.05p 0 2520.05p {vdd} 2575.05p {vdd} 2595.05p 0 2666.72p 0 2686.72p {vdd}
+ 2741.72p {vdd} 2761.72p 0 2833.39p 0 2853.39p {vdd} 2908.39p {vdd} 2928.39p 0
+ 3000.06p 0 3020.06p {vdd} 3075.06p {vdd} 3095.06p 0 3166.73p 0 3186.73p {vdd}
+ 3241.73p {vdd} 3261.73p 0 3333.40p 0 3353.40p {vdd} 3416.73p {vdd} 3436.73p 0
+ 3500.07p 0 3520.07p {vdd} 3583.40p {vdd} 3603.40p 0 3666.74p 0 3686.74p {vdd}
+ 3750.07p {vdd} 3770.07p 0 3833.41p 0 3853.41p {vdd} 3916.74p {vdd} 3936.74p 0
+ 4000.08p 0 4020.08p {vdd} 4083.41p {vdd} 4103.41p 0 4166.75p 0 4186.75p {vdd}
+ 4250.08p {vdd} 4270.08p 0 4333.42p 0 4353.42p {vdd} 4416.75p {vdd} 4436.75p 0
+ 4500.09p 0 4520.09p {vdd} 4583.42p {vdd} 4603.42p 0 4666.76p 0 4686.76p {vdd}
+ 4758.43p {vdd} 4778.43p 0 4833.43p 0 4853.43p {vdd} 4925.10p {vdd} 4945.10p 0
+ 5000.10p 0 5020.10p {vdd} 5091.77p {vdd} 5111.77p 0 5166.77p 0 5186.77p {vdd}
+ 5258.44p {vdd} 5278.44p 0 5333.44p 0 5353.44p {vdd} 5425.11p {vdd} 5445.11p 0
+ 5500.11p 0 5520.11p {vdd} 5591.78p {vdd} 5611.78p 0 5666.78p 0 5686.78p {vdd}
+ 5758.45p {vdd} 5778.45p 0 5833.45p 0 5853.45p {vdd} 5925.12p {vdd} 5945.12p 0
+ 6000.12p 0 6020.12p {vdd} 6100.12p {vdd} 6120.12p 0 6166.79p 0 6186.79p {vdd}
+ 6266.79p {vdd} 6286.79p 0 6333.46p 0 6353.46p {vdd} 6433.46p {vdd} 6453.46p 0
+ 6500.13p 0 6520.13p {vdd} 6600.13p {vdd} 6620.13p 0 6666.80p 0 6686.80p {vdd}
+ 6766.80p {vdd} 6786.80p 0 6833.47p 0 6853.47p {vdd} 6933.47p {vdd} 6953.47p 0
+ 7000.14p 0 7020.14p {vdd} 7100.14p {vdd} 7120.14p 0 7166.81p 0 7186.81p {vdd}
+ 7266.81p {vdd} 7286.81p 0 7333.48p 0 7353.48p {vdd} 7416.81p {vdd} 7436.81p 0
+ 7500.15p 0 7520.15p {vdd} 7583.48p {vdd} 7603.48p 0 7666.82p 0 7686.82p {vdd}
+ 7750.15p {vdd} 7770.15p 0 7833.49p 0 7853.49p {vdd} 7916.82p {vdd} 7936.82p 0
+ )
vsc sc0 0 pwl(
+ 0.00p {vdd} 20.00p 0 83.34p 0 103.33p {vdd} 166.67p {vdd} 186.67p 0
+ 250.00p 0 270.00p {vdd} 333.34p {vdd} 353.34p 0 416.68p 0 436.68p {vdd}
+ 500.01p {vdd} 520.01p 0 583.35p 0 603.35p {vdd} 666.68p {vdd} 686.68p 0
+ 733.35p 0 753.35p {vdd} 833.35p {vdd} 853.35p 0 900.02p 0 920.02p {vdd}
+ 1000.02p {vdd} 1020.02p 0 1066.69p 0 1086.69p {vdd} 1166.69p {vdd} 1186.69p 0
+ 1233.36p 0 1253.36p {vdd} 1333.36p {vdd} 1353.36p 0 1400.03p 0 1420.03p {vdd}
+ 1500.03p {vdd} 1520.03p 0 1566.70p 0 1586.70p {vdd} 1666.70p {vdd} 1686.70p 0
+ 1733.37p 0 1753.37p {vdd} 1833.37p {vdd} 1853.37p 0 1900.04p 0 1920.04p {vdd}
+ 2000.04p {vdd} 2020.04p 0 2075.04p 0 2095.04p {vdd} 2166.71p {vdd} 2186.71p 0
+ 2241.71p 0 2261.71p {vdd} 2333.38p {vdd} 2353.38p 0 2408.38p 0 2428.38p {vdd}
+ 2500.05p {vdd} 2520.05p 0 2575.05p 0 2595.05p {vdd} 2666.72p {vdd} 2686.72p 0
+ 2741.72p 0 2761.72p {vdd} 2833.39p {vdd} 2853.39p 0 2908.39p 0 2928.39p {vdd}
+ 3000.06p {vdd} 3020.06p 0 3075.06p 0 3095.06p {vdd} 3166.73p {vdd} 3186.73p 0
+ 3241.73p 0 3261.73p {vdd} 3333.40p {vdd} 3353.40p 0 3416.73p 0 3436.73p {vdd}
+ 3500.07p {vdd} 3520.07p 0 3583.40p 0 3603.40p {vdd} 3666.74p {vdd} 3686.74p 0
+ 3750.07p 0 3770.07p {vdd} 3833.41p {vdd} 3853.41p 0 3916.74p 0 3936.74p {vdd}
+ 4000.08p {vdd} 4020.08p 0 4083.41p 0 4103.41p {vdd} 4166.75p {vdd} 4186.75p 0
+ 4250.08p 0 4270.08p {vdd} 4333.42p {vdd} 4353.42p 0 4416.75p 0 4436.75p {vdd}
+ 4500.09p {vdd} 4520.09p 0 4583.42p 0 4603.42p {vdd} 4666.76p {vdd} 4686.76p 0
+ 4758.43p 0 4778.43p {vdd} 4833.43p {vdd} 4853.43p 0 4925.10p 0 4945.10p {vdd}
+ 5000.10p {vdd} 5020.10p 0 5091.77p 0 5111.77p {vdd} 5166.77p {vdd} 5186.77p 0
+ 5258.44p 0 5278.44p {vdd} 5333.44p {vdd} 5353.44p 0 5425.11p 0 5445.11p {vdd}
+ 5500.11p {vdd} 5520.11p 0 5591.78p 0 5611.78p {vdd} 5666.78p {vdd} 5686.78p 0
+ 5758.45p 0 5778.45p {vdd} 5833.45p {vdd} 5853.45p 0 5925.12p 0 5945.12p {vdd}
+ 6000.12p {vdd} 6020.12p 0 6100.12p 0 6120.12p {vdd} 6166.79p {vdd} 6186.79p 0
+ 6266.79p 0 6286.79p {vdd} 6333.46p {vdd} 6353.46p 0 6433.46p 0 6453.46p {vdd}
+ 6500.13p {vdd} 6520.13p 0 6600.13p 0 6620.13p {vdd} 6666.80p {vdd} 6686.80p 0
+ 6766.80p 0 6786.80p {vdd} 6833.47p {vdd} 6853.47p 0 6933.47p 0 6953.47p {vdd}
+ 7000.14p {vdd} 7020.14p 0 7100.14p 0 7120.14p {vdd} 7166.81p {vdd} 7186.81p 0
+ 7266.81p 0 7286.81p {vdd} 7333.48p {vdd} 7353.48p 0 7416.81p 0 7436.81p {vdd}
+ 7500.15p {vdd} 7520.15p 0 7583.48p 0 7603.48p {vdd} 7666.82p {vdd} 7686.82p 0
+ 7750.15p 0 7770.15p {vdd} 7833.49p {vdd} 7853.49p 0 7916.82p 0 7936.82p {vdd}
+ )
rst st0 dt 100
rsc sc0 dc 100
voe oe 0 {vdd}
xdrt dt oe nt vddq 0 drv40
xdrc dc oe nc vddq 0 drv40
xpnt nt vddq 0 pad
xpnc nc vddq 0 pad

* DQS pair
xch nt nc ft fc 0 chan_short_dqs

* controller pads and termination
xpft ft vdd 0 pad
xpfc fc vdd 0 pad
vten ten 0 0
xtmt ft ten 0 term
xtmc fc ten 0 term

* receiver and the gate input
xdut ft fc out nbias vdd 0 rxdqs
Nl1 lo out 0 0 nmos_lvt l=20n nfin=4
Nl2 lo out vdd vdd pmos_lvt l=20n nfin=6
Cwout out 0 {0.15f*cspread*wires}

* pin levels and supply current
.meas tran ft_min min v(ft) from=1n to=8.5n
.meas tran ft_max max v(ft) from=1n to=8.5n
.meas tran idd avg i(vd) from=1n to=8.5n

* At ff a 1 ps step stops at node iref in the kit model, so the step is held to 0.5 ps.
* The pairs and out go to a table that benches/unit/rxdqs_duty.sh measures.
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.5p 8.5n 0 0.5p
let last = time[length(time)-1]
echo tran-end $&last 8.5e-9
let dram = v(nt) - v(nc)
let pins = v(ft) - v(fc)
wrdata rxdqs_duty.txt dram pins v(out)
.endc
.end
