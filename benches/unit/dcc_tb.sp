dcc unit testbench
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

* code pins, 34 windows of 6 strobe periods (1 ns) from 12 ns, held at code 0 before
* Codes 0 to 120 in steps of 8 and 127, then every code from 56 to 72.
Vd0 d0 0 PWL(0 0 28000.0p 0 28020.0p {vdd} 29000.0p {vdd} 29020.0p 0 30000.0p 0 30020.0p {vdd} 31000.0p {vdd} 31020.0p 0 32000.0p 0 32020.0p {vdd} 33000.0p {vdd} 33020.0p 0 34000.0p 0 34020.0p {vdd} 35000.0p {vdd} 35020.0p 0 36000.0p 0 36020.0p {vdd} 37000.0p {vdd} 37020.0p 0 38000.0p 0 38020.0p {vdd} 39000.0p {vdd} 39020.0p 0 40000.0p 0 40020.0p {vdd} 41000.0p {vdd} 41020.0p 0 42000.0p 0 42020.0p {vdd} 43000.0p {vdd} 43020.0p 0 44000.0p 0 44020.0p {vdd} 45000.0p {vdd} 45020.0p 0)
Vd1 d1 0 PWL(0 0 28000.0p 0 28020.0p {vdd} 29000.0p {vdd} 29020.0p 0 31000.0p 0 31020.0p {vdd} 33000.0p {vdd} 33020.0p 0 35000.0p 0 35020.0p {vdd} 37000.0p {vdd} 37020.0p 0 39000.0p 0 39020.0p {vdd} 41000.0p {vdd} 41020.0p 0 43000.0p 0 43020.0p {vdd} 45000.0p {vdd} 45020.0p 0)
Vd2 d2 0 PWL(0 0 28000.0p 0 28020.0p {vdd} 29000.0p {vdd} 29020.0p 0 33000.0p 0 33020.0p {vdd} 37000.0p {vdd} 37020.0p 0 41000.0p 0 41020.0p {vdd} 45000.0p {vdd} 45020.0p 0)
Vd3 d3 0 PWL(0 0 13000.0p 0 13020.0p {vdd} 14000.0p {vdd} 14020.0p 0 15000.0p 0 15020.0p {vdd} 16000.0p {vdd} 16020.0p 0 17000.0p 0 17020.0p {vdd} 18000.0p {vdd} 18020.0p 0 19000.0p 0 19020.0p {vdd} 20000.0p {vdd} 20020.0p 0 21000.0p 0 21020.0p {vdd} 22000.0p {vdd} 22020.0p 0 23000.0p 0 23020.0p {vdd} 24000.0p {vdd} 24020.0p 0 25000.0p 0 25020.0p {vdd} 26000.0p {vdd} 26020.0p 0 27000.0p 0 27020.0p {vdd} 37000.0p {vdd} 37020.0p 0 45000.0p 0 45020.0p {vdd})
Vd4 d4 0 PWL(0 0 14000.0p 0 14020.0p {vdd} 16000.0p {vdd} 16020.0p 0 18000.0p 0 18020.0p {vdd} 20000.0p {vdd} 20020.0p 0 22000.0p 0 22020.0p {vdd} 24000.0p {vdd} 24020.0p 0 26000.0p 0 26020.0p {vdd} 37000.0p {vdd} 37020.0p 0)
Vd5 d5 0 PWL(0 0 16000.0p 0 16020.0p {vdd} 20000.0p {vdd} 20020.0p 0 24000.0p 0 24020.0p {vdd} 37000.0p {vdd} 37020.0p 0)
Vd6 d6 0 PWL(0 0 20000.0p 0 20020.0p {vdd} 29000.0p {vdd} 29020.0p 0 37000.0p 0 37020.0p {vdd})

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

* 40 % strobe through a 4-fin kit inverter, dcc on its own ammeter, dly input buffer as load
Vs40 s40 0 PULSE(0 {vdd} 20p 15p 15p {0.60/6g-15p} {1/6g})
Nsp40 in40 s40 vdd vdd pmos_lvt l=20n nfin=4
Nsn40 in40 s40 vss vss nmos_lvt l=20n nfin=4
Cwi40 in40 vss {0.15f*cspread*wires}
Va40 vdd vdda40 0
.ic v(xdcc40.unit_n)={v_unit_n} v(xdcc40.unit_p)={v_unit_p} v(xdcc40.pgate)={v_pgate} v(xdcc40.ngate)={v_ngate}
xdcc40 in40 out40 d0 d1 d2 d3 d4 d5 d6 nbias pbias vdda40 vss dcc
Cwo40 out40 vss {0.15f*cspread*wires}
Nlp40 ld40 out40 vdd vdd pmos_lvt l=20n nfin=2
Nln40 ld40 out40 vss vss nmos_lvt l=20n nfin=2
Cwl40 ld40 vss {0.15f*cspread*wires}
Nmp40 le40 ld40 vdd vdd pmos_lvt l=20n nfin=2
Nmn40 le40 ld40 vss vss nmos_lvt l=20n nfin=2
Cwm40 le40 vss {0.15f*cspread*wires}

* 50 % strobe through a 4-fin kit inverter, dcc on its own ammeter, dly input buffer as load
Vs50 s50 0 PULSE(0 {vdd} 20p 15p 15p {0.50/6g-15p} {1/6g})
Nsp50 in50 s50 vdd vdd pmos_lvt l=20n nfin=4
Nsn50 in50 s50 vss vss nmos_lvt l=20n nfin=4
Cwi50 in50 vss {0.15f*cspread*wires}
Va50 vdd vdda50 0
.ic v(xdcc50.unit_n)={v_unit_n} v(xdcc50.unit_p)={v_unit_p} v(xdcc50.pgate)={v_pgate} v(xdcc50.ngate)={v_ngate}
xdcc50 in50 out50 d0 d1 d2 d3 d4 d5 d6 nbias pbias vdda50 vss dcc
Cwo50 out50 vss {0.15f*cspread*wires}
Nlp50 ld50 out50 vdd vdd pmos_lvt l=20n nfin=2
Nln50 ld50 out50 vss vss nmos_lvt l=20n nfin=2
Cwl50 ld50 vss {0.15f*cspread*wires}
Nmp50 le50 ld50 vdd vdd pmos_lvt l=20n nfin=2
Nmn50 le50 ld50 vss vss nmos_lvt l=20n nfin=2
Cwm50 le50 vss {0.15f*cspread*wires}

* 60 % strobe through a 4-fin kit inverter, dcc on its own ammeter, dly input buffer as load
Vs60 s60 0 PULSE(0 {vdd} 20p 15p 15p {0.40/6g-15p} {1/6g})
Nsp60 in60 s60 vdd vdd pmos_lvt l=20n nfin=4
Nsn60 in60 s60 vss vss nmos_lvt l=20n nfin=4
Cwi60 in60 vss {0.15f*cspread*wires}
Va60 vdd vdda60 0
.ic v(xdcc60.unit_n)={v_unit_n} v(xdcc60.unit_p)={v_unit_p} v(xdcc60.pgate)={v_pgate} v(xdcc60.ngate)={v_ngate}
xdcc60 in60 out60 d0 d1 d2 d3 d4 d5 d6 nbias pbias vdda60 vss dcc
Cwo60 out60 vss {0.15f*cspread*wires}
Nlp60 ld60 out60 vdd vdd pmos_lvt l=20n nfin=2
Nln60 ld60 out60 vss vss nmos_lvt l=20n nfin=2
Cwl60 ld60 vss {0.15f*cspread*wires}
Nmp60 le60 ld60 vdd vdd pmos_lvt l=20n nfin=2
Nmn60 le60 ld60 vss vss nmos_lvt l=20n nfin=2
Cwm60 le60 vss {0.15f*cspread*wires}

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
echo "dcc_tb: transient to 46 ns, 1 ps maximum step"
tran 1p 46000p 0 1p uic
rusage time

* check the stop time
let tend = time[length(time)-1]
if tend < 45999p
  echo "dcc_tb: ERROR transient stopped early at $&tend"
  quit 1
end

* Read one high pulse from 3.9 periods after each code change. It ends before the next change, so
* no measured edge is in flight while the code pins switch. A pulse from 1.9 periods shows the settling.
let per = 1/6e9
let vh = v(vdd)[length(time)-1]/2
compose codes values 0 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 127 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72
let nwin = length(codes)
let first_dense = 17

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
    echo "dcc_tb: ERROR window $&w carries code $&applied, not $&c"
    quit 1
  end
  let w = w + 1
end

foreach d 32 40 50 60 68
  echo "dcc_tb: measuring $d % input"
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
    meas tran tor when v(out$d)=$&vh rise=1 from=$&t1
    meas tran tof when v(out$d)=$&vh fall=1 from=$&tor
    meas tran vlo min v(out$d) from=$&t1 to=$&t2
    meas tran vhi max v(out$d) from=$&t1 to=$&t2
    let duty[w] = (tof - tor)/per
    let mid[w] = (tor + tof)/2 - ts
    let swing[w] = (vhi - vlo)/(2*vh)
    if tor < t1
      let swing[w] = 0
    end
    if tof <= tor
      let swing[w] = 0
    end
    let t3 = ts + 1.9*per
    let ter = 0
    let tef = 0
    meas tran ter when v(out$d)=$&vh rise=1 from=$&t3
    meas tran tef when v(out$d)=$&vh fall=1 from=$&ter
    let early[w] = (tef - ter)/per
    let w = w + 1
  end
  let t1 = 44.65e-9
  let tir = 0
  let tif = 0
  meas tran tir when v(in$d)=$&vh rise=1 from=$&t1
  meas tran tif when v(in$d)=$&vh fall=1 from=$&tir
  let dutyin = (tif - tir)/per*100

  * steps between neighbouring codes in the dense span, mean steps over 8 codes in the sparse part
  let stepmax = -1
  let stepmin = 1
  let centremax = 0
  let meanmax = 0
  let meancentremax = 0
  let swingmin = swing[0]
  let settle = 0
  let lost = 0
  let w = 0
  while w < nwin
    let c = codes[w]
    let a1 = duty[w]*100
    let a2 = mid[w]*1e12
    let a3 = swing[w]
    echo "dcc_tb: in $d code $&c duty_pct $&a1 centre_ps $&a2 swing $&a3"
    if swing[w] < swingmin
      let swingmin = swing[w]
    end
    if swing[w] < 0.9
      let lost = lost + 1
      echo "dcc_tb: in $d code $&c lost"
    else
      if abs(duty[w] - early[w]) > settle
        let settle = abs(duty[w] - early[w])
      end
    end
    let ok = 0
    if w > 0
      if w <> first_dense
        if swing[w] >= 0.9
          if swing[w-1] >= 0.9
            let ok = 1
          end
        end
      end
    end
    if ok > 0
      let span = codes[w] - codes[w-1]
      let step = (duty[w] - duty[w-1])/span
      let dm = mid[w] - mid[w-1]
      let dm = (dm - per*floor(dm/per + 0.5))/span
      if span < 1.5
        if step > stepmax
          let stepmax = step
        end
        if step < stepmin
          let stepmin = step
        end
        if abs(dm) > centremax
          let centremax = abs(dm)
        end
      else
        if abs(step) > meanmax
          let meanmax = abs(step)
        end
        if abs(dm) > meancentremax
          let meancentremax = abs(dm)
        end
      end
    end
    let w = w + 1
  end
  let lo = duty[0]*100
  let dmid = duty[8]*100
  let hi = duty[16]*100
  let rng = hi - lo
  let smax = stepmax*100
  let smin = stepmin*100
  let mmax = meanmax*100
  let cmax = centremax*1e12
  let cmean = meancentremax*1e12
  let settle = settle*100
  echo "duty_in_$d = $&dutyin"
  echo "duty_code0_$d = $&lo"
  echo "duty_code64_$d = $&dmid"
  echo "duty_code127_$d = $&hi"
  echo "range_$d = $&rng"
  echo "step_max_pct_$d = $&smax"
  echo "step_min_pct_$d = $&smin"
  echo "step_mean8_max_pct_$d = $&mmax"
  echo "centre_step_max_ps_$d = $&cmax"
  echo "centre_mean8_max_ps_$d = $&cmean"
  echo "swing_min_$d = $&swingmin"
  echo "lost_codes_$d = $&lost"
  echo "settle_max_pct_$d = $&settle"
end

* supply current of the 50 % copy
meas tran idd avg i(Va50) from=12e-9 to=46e-9
let idd_ua = idd*1e6
let pwr_uw = idd_ua*2*vh
echo "idd_ua = $&idd_ua"
echo "power_uw = $&pwr_uw"
.endc
.end
