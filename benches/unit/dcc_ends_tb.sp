dcc unit testbench, every code at both ends
.include header.spice
.include cells.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
Iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd vss bias

* Start the bias rails and the dcc rails near their levels at each corner, picked by vdd and rspread.
* The operating point does not converge at every corner, and from wrong levels the bias rails settle
* with a time constant of about 3 ns. ss_cold shares vdd and rspread with ss and starts 40 mV off on
* pbias, and ss_rc and ff_hot share them with each other and start 26 mV off, so the first code is
* held for 12 ns.
.param at_lo = {vdd < 0.68}
.param at_mid = {vdd > 0.68 && vdd < 0.72}
.param at_hi = {vdd > 0.72}
.param rs_lo = {rspread < 0.9}
.param rs_mid = {rspread > 0.9 && rspread < 1.1}
.param rs_hi = {rspread > 1.1}
.param v_nbias = {at_mid*(0.3371*rs_mid + 0.3535*rs_lo + 0.3251*rs_hi) + at_lo*(0.3275*rs_hi + 0.3388*rs_lo) + at_hi*(0.3419*rs_lo + 0.3197*rs_hi)}
.param v_pbias = {at_mid*(0.3377*rs_mid + 0.3196*rs_lo + 0.3512*rs_hi) + at_lo*(0.3243*rs_hi + 0.3072*rs_lo) + at_hi*(0.3585*rs_lo + 0.3826*rs_hi)}
.param v_unit_n = {at_mid*(0.1956*rs_mid + 0.2011*rs_lo + 0.1912*rs_hi) + at_lo*(0.1521*rs_hi + 0.1519*rs_lo) + at_hi*(0.2225*rs_lo + 0.2147*rs_hi)}
.param v_unit_p = {at_mid*(0.5053*rs_mid + 0.4989*rs_lo + 0.5104*rs_hi) + at_lo*(0.5405*rs_hi + 0.5335*rs_lo) + at_hi*(0.4963*rs_lo + 0.5051*rs_hi)}
.param v_pgate = {at_mid*(0.406*rs_mid + 0.396*rs_lo + 0.414*rs_hi) + at_lo*(0.410*rs_hi + 0.398*rs_lo) + at_hi*(0.415*rs_lo + 0.429*rs_hi)}
.param v_ngate = {at_mid*(0.309*rs_mid + 0.320*rs_lo + 0.301*rs_hi) + at_lo*(0.295*rs_hi + 0.303*rs_lo) + at_hi*(0.319*rs_lo + 0.304*rs_hi)}
.ic v(vdd)={vdd} v(iref)={v_nbias} v(nbias)={v_nbias} v(xbias.pd)={v_pbias} v(pbias)={v_pbias}

* code pins, 32 windows of 6 strobe periods (1 ns) from 12 ns, held at code 0 before
* Every code from 0 to 15, then every code from 112 to 127.
Vd0 d0 0 PWL(0 0 13000.0p 0 13020.0p {vdd} 14000.0p {vdd} 14020.0p 0 15000.0p 0 15020.0p {vdd} 16000.0p {vdd} 16020.0p 0 17000.0p 0 17020.0p {vdd} 18000.0p {vdd} 18020.0p 0 19000.0p 0 19020.0p {vdd} 20000.0p {vdd} 20020.0p 0 21000.0p 0 21020.0p {vdd} 22000.0p {vdd} 22020.0p 0 23000.0p 0 23020.0p {vdd} 24000.0p {vdd} 24020.0p 0 25000.0p 0 25020.0p {vdd} 26000.0p {vdd} 26020.0p 0 27000.0p 0 27020.0p {vdd} 28000.0p {vdd} 28020.0p 0 29000.0p 0 29020.0p {vdd} 30000.0p {vdd} 30020.0p 0 31000.0p 0 31020.0p {vdd} 32000.0p {vdd} 32020.0p 0 33000.0p 0 33020.0p {vdd} 34000.0p {vdd} 34020.0p 0 35000.0p 0 35020.0p {vdd} 36000.0p {vdd} 36020.0p 0 37000.0p 0 37020.0p {vdd} 38000.0p {vdd} 38020.0p 0 39000.0p 0 39020.0p {vdd} 40000.0p {vdd} 40020.0p 0 41000.0p 0 41020.0p {vdd} 42000.0p {vdd} 42020.0p 0 43000.0p 0 43020.0p {vdd})
Vd1 d1 0 PWL(0 0 14000.0p 0 14020.0p {vdd} 16000.0p {vdd} 16020.0p 0 18000.0p 0 18020.0p {vdd} 20000.0p {vdd} 20020.0p 0 22000.0p 0 22020.0p {vdd} 24000.0p {vdd} 24020.0p 0 26000.0p 0 26020.0p {vdd} 28000.0p {vdd} 28020.0p 0 30000.0p 0 30020.0p {vdd} 32000.0p {vdd} 32020.0p 0 34000.0p 0 34020.0p {vdd} 36000.0p {vdd} 36020.0p 0 38000.0p 0 38020.0p {vdd} 40000.0p {vdd} 40020.0p 0 42000.0p 0 42020.0p {vdd})
Vd2 d2 0 PWL(0 0 16000.0p 0 16020.0p {vdd} 20000.0p {vdd} 20020.0p 0 24000.0p 0 24020.0p {vdd} 28000.0p {vdd} 28020.0p 0 32000.0p 0 32020.0p {vdd} 36000.0p {vdd} 36020.0p 0 40000.0p 0 40020.0p {vdd})
Vd3 d3 0 PWL(0 0 20000.0p 0 20020.0p {vdd} 28000.0p {vdd} 28020.0p 0 36000.0p 0 36020.0p {vdd})
Vd4 d4 0 PWL(0 0 28000.0p 0 28020.0p {vdd})
Vd5 d5 0 PWL(0 0 28000.0p 0 28020.0p {vdd})
Vd6 d6 0 PWL(0 0 28000.0p 0 28020.0p {vdd})

* 32 % strobe through a 4-fin kit inverter, dcc on its own ammeter, dly input buffer as load
Vs32 s32 0 PULSE(0 {vdd} 20p 15p 15p {0.68/6g-15p} {1/6g})
Nsp32 in32 s32 vdd vdd pmos_lvt l=20n nfin=4
Nsn32 in32 s32 vss vss nmos_lvt l=20n nfin=4
Cwi32 in32 vss {0.15f*cspread*wires}
Va32 vdd vdda32 0
.ic v(xdcc32.unit_n)={v_unit_n} v(xdcc32.unit_p)={v_unit_p} v(xdcc32.pgate)={v_pgate} v(xdcc32.ngate)={v_ngate}
xdcc32 in32 out32 d0 d1 d2 d3 d4 d5 d6 nbias pbias vdda32 vss dcc
Cwo32 out32 vss {0.15f*cspread*wires}
Nlp32 ld32 out32 vdd vdd pmos_lvt l=20n nfin=2
Nln32 ld32 out32 vss vss nmos_lvt l=20n nfin=2
Cwl32 ld32 vss {0.15f*cspread*wires}
Nmp32 le32 ld32 vdd vdd pmos_lvt l=20n nfin=2
Nmn32 le32 ld32 vss vss nmos_lvt l=20n nfin=2
Cwm32 le32 vss {0.15f*cspread*wires}




* 68 % strobe through a 4-fin kit inverter, dcc on its own ammeter, dly input buffer as load
Vs68 s68 0 PULSE(0 {vdd} 20p 15p 15p {0.32/6g-15p} {1/6g})
Nsp68 in68 s68 vdd vdd pmos_lvt l=20n nfin=4
Nsn68 in68 s68 vss vss nmos_lvt l=20n nfin=4
Cwi68 in68 vss {0.15f*cspread*wires}
Va68 vdd vdda68 0
.ic v(xdcc68.unit_n)={v_unit_n} v(xdcc68.unit_p)={v_unit_p} v(xdcc68.pgate)={v_pgate} v(xdcc68.ngate)={v_ngate}
xdcc68 in68 out68 d0 d1 d2 d3 d4 d5 d6 nbias pbias vdda68 vss dcc
Cwo68 out68 vss {0.15f*cspread*wires}
Nlp68 ld68 out68 vdd vdd pmos_lvt l=20n nfin=2
Nln68 ld68 out68 vss vss nmos_lvt l=20n nfin=2
Cwl68 ld68 vss {0.15f*cspread*wires}
Nmp68 le68 ld68 vdd vdd pmos_lvt l=20n nfin=2
Nmn68 le68 ld68 vss vss nmos_lvt l=20n nfin=2
Cwm68 le68 vss {0.15f*cspread*wires}

.control
echo "dcc_ends_tb: transient to 44 ns, 1 ps maximum step"
tran 1p 44000p 0 1p uic
rusage time

* check the stop time
let tend = time[length(time)-1]
if tend < 43999p
  echo "dcc_ends_tb: ERROR transient stopped early at $&tend"
  quit 1
end

* Read one high pulse from 3.9 periods after each code change. It ends before the next change, so
* no measured edge is in flight while the code pins switch. A pulse from 1.9 periods shows the settling.
let per = 1/6e9
let vh = v(vdd)[length(time)-1]/2
compose codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127
let nwin = length(codes)
let gap = 16

* check the code on the pins in every window
let w = 0
while w < nwin
  let t1 = 12e-9 + w*1e-9 + 3.9/6e9
  let applied = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let level = 0
    meas tran level find v(d$bit) at=$&t1
    if level > vh
      let applied = applied + weight
    end
    let weight = 2*weight
  end
  if applied <> codes[w]
    let c = codes[w]
    echo "dcc_ends_tb: ERROR window $&w carries code $&applied, not $&c"
    quit 1
  end
  let w = w + 1
end

foreach d 32 68
  echo "dcc_ends_tb: measuring $d % input"
  let duty = vector(nwin)
  let early = vector(nwin)
  let mid = vector(nwin)
  let swing = vector(nwin)
  let w = 0
  while w < nwin
    let ts = 12e-9 + w*1e-9
    let t1 = ts + 3.9*per
    let t2 = t1 + per
    let tor = 0
    let tof = 0
    let vlo = 0
    let vhi = 0
    meas tran vlo min v(out$d) from=$&t1 to=$&t2
    meas tran vhi max v(out$d) from=$&t1 to=$&t2
    let swing[w] = (vhi - vlo)/(2*vh)

    * Search for edges only where out swings. A failed search prints an error, which fails the run.
    if swing[w] >= 0.9
      meas tran tor when v(out$d)=$&vh rise=1 from=$&t1
      meas tran tof when v(out$d)=$&vh fall=1 from=$&tor
    end
    let duty[w] = (tof - tor)/per
    let mid[w] = (tor + tof)/2 - ts
    if tor < t1
      let swing[w] = 0
    end
    if tof <= tor
      let swing[w] = 0
    end
    let t3 = ts + 1.9*per
    let t4 = t3 + per
    let ter = 0
    let tef = 0
    let elo = 0
    let ehi = 0
    meas tran elo min v(out$d) from=$&t3 to=$&t4
    meas tran ehi max v(out$d) from=$&t3 to=$&t4
    if ehi - elo >= 1.8*vh
      meas tran ter when v(out$d)=$&vh rise=1 from=$&t3
      meas tran tef when v(out$d)=$&vh fall=1 from=$&ter
    end
    let early[w] = (tef - ter)/per
    let w = w + 1
  end
  let t1 = 42.65e-9
  let tir = 0
  let tif = 0
  meas tran tir when v(in$d)=$&vh rise=1 from=$&t1
  meas tran tif when v(in$d)=$&vh fall=1 from=$&tir
  let dutyin = (tif - tir)/per*100

  * steps between neighbouring codes, except across the gap from 15 to 112
  let stepmax = -1
  let stepmin = 1
  let centremax = 0
  let swingmin = swing[0]
  let settle = 0
  let lost = 0
  let w = 0
  while w < nwin
    let c = codes[w]
    let a1 = duty[w]*100
    let a2 = mid[w]*1e12
    let a3 = swing[w]
    echo "dcc_ends_tb: in $d code $&c duty_pct $&a1 centre_ps $&a2 swing $&a3"
    if swing[w] < swingmin
      let swingmin = swing[w]
    end
    if swing[w] < 0.9
      let lost = lost + 1
      echo "dcc_ends_tb: in $d code $&c lost"
    else
      if abs(duty[w] - early[w]) > settle
        let settle = abs(duty[w] - early[w])
      end
    end
    let ok = 0
    if w > 0
      if w <> gap
        if swing[w] >= 0.9
          if swing[w-1] >= 0.9
            let ok = 1
          end
        end
      end
    end
    if ok > 0
      let step = duty[w] - duty[w-1]
      let dm = mid[w] - mid[w-1]
      let dm = dm - per*floor(dm/per + 0.5)
      if step > stepmax
        let stepmax = step
      end
      if step < stepmin
        let stepmin = step
      end
      if abs(dm) > centremax
        let centremax = abs(dm)
      end
    end
    let w = w + 1
  end
  let lo = duty[0]*100
  let hi = duty[31]*100
  let smax = stepmax*100
  let smin = stepmin*100
  let cmax = centremax*1e12
  let settle = settle*100
  echo "duty_in_$d = $&dutyin"
  echo "duty_code0_$d = $&lo"
  echo "duty_code127_$d = $&hi"
  echo "step_max_pct_$d = $&smax"
  echo "step_min_pct_$d = $&smin"
  echo "centre_step_max_ps_$d = $&cmax"
  echo "swing_min_$d = $&swingmin"
  echo "lost_codes_$d = $&lost"
  echo "settle_max_pct_$d = $&settle"
end

.endc
.end
