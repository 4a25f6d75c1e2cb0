dcc unit testbench
.include header.spice
.include cells.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u
xbias iref nbias pbias vdd vss bias

* code counter from 0 to 127, one code every four strobe periods, after 12 ns for the bias to start up
Vd0 d0 0 PWL(0 0 646.667p 0 666.667p {vdd} 1313.333p {vdd} 1333.333p 0) r=0 td=12000p
Vd1 d1 0 PWL(0 0 1313.333p 0 1333.333p {vdd} 2646.667p {vdd} 2666.667p 0) r=0 td=12000p
Vd2 d2 0 PWL(0 0 2646.667p 0 2666.667p {vdd} 5313.333p {vdd} 5333.333p 0) r=0 td=12000p
Vd3 d3 0 PWL(0 0 5313.333p 0 5333.333p {vdd} 10646.667p {vdd} 10666.667p 0) r=0 td=12000p
Vd4 d4 0 PWL(0 0 10646.667p 0 10666.667p {vdd} 21313.333p {vdd} 21333.333p 0) r=0 td=12000p
Vd5 d5 0 PWL(0 0 21313.333p 0 21333.333p {vdd} 42646.667p {vdd} 42666.667p 0) r=0 td=12000p
Vd6 d6 0 PWL(0 0 42646.667p 0 42666.667p {vdd} 85313.333p {vdd} 85333.333p 0) r=0 td=12000p

* 32 % strobe through a kit inverter into one dcc on its own ammeter, dly input as load
Vs32 s32 0 PULSE(0 {vdd} 20p 15p 15p {0.68/6g-15p} {1/6g})
Nsp32 in32 s32 vdd vdd pmos_lvt l=20n nfin=4
Nsn32 in32 s32 vss vss nmos_lvt l=20n nfin=4
Cwi32 in32 vss {0.15f*cspread*wires}
Va32 vdd vdda32 0
xdcc32 in32 out32 d0 d1 d2 d3 d4 d5 d6 nbias pbias vdda32 vss dcc
Cwo32 out32 vss {0.15f*cspread*wires}
Nlp32 ld32 out32 vdd vdd pmos_lvt l=20n nfin=4
Nln32 ld32 out32 vss vss nmos_lvt l=20n nfin=4
Cwl32 ld32 vss {0.15f*cspread*wires}
Nmp32 le32 ld32 vdd vdd pmos_lvt l=20n nfin=4
Nmn32 le32 ld32 vss vss nmos_lvt l=20n nfin=4
Cwm32 le32 vss {0.15f*cspread*wires}

* 50 % strobe through a kit inverter into one dcc on its own ammeter, dly input as load
Vs50 s50 0 PULSE(0 {vdd} 20p 15p 15p {0.5/6g-15p} {1/6g})
Nsp50 in50 s50 vdd vdd pmos_lvt l=20n nfin=4
Nsn50 in50 s50 vss vss nmos_lvt l=20n nfin=4
Cwi50 in50 vss {0.15f*cspread*wires}
Va50 vdd vdda50 0
xdcc50 in50 out50 d0 d1 d2 d3 d4 d5 d6 nbias pbias vdda50 vss dcc
Cwo50 out50 vss {0.15f*cspread*wires}
Nlp50 ld50 out50 vdd vdd pmos_lvt l=20n nfin=4
Nln50 ld50 out50 vss vss nmos_lvt l=20n nfin=4
Cwl50 ld50 vss {0.15f*cspread*wires}
Nmp50 le50 ld50 vdd vdd pmos_lvt l=20n nfin=4
Nmn50 le50 ld50 vss vss nmos_lvt l=20n nfin=4
Cwm50 le50 vss {0.15f*cspread*wires}

* 68 % strobe through a kit inverter into one dcc on its own ammeter, dly input as load
Vs68 s68 0 PULSE(0 {vdd} 20p 15p 15p {0.32/6g-15p} {1/6g})
Nsp68 in68 s68 vdd vdd pmos_lvt l=20n nfin=4
Nsn68 in68 s68 vss vss nmos_lvt l=20n nfin=4
Cwi68 in68 vss {0.15f*cspread*wires}
Va68 vdd vdda68 0
xdcc68 in68 out68 d0 d1 d2 d3 d4 d5 d6 nbias pbias vdda68 vss dcc
Cwo68 out68 vss {0.15f*cspread*wires}
Nlp68 ld68 out68 vdd vdd pmos_lvt l=20n nfin=4
Nln68 ld68 out68 vss vss nmos_lvt l=20n nfin=4
Cwl68 ld68 vss {0.15f*cspread*wires}
Nmp68 le68 ld68 vdd vdd pmos_lvt l=20n nfin=4
Nmn68 le68 ld68 vss vss nmos_lvt l=20n nfin=4
Cwm68 le68 vss {0.15f*cspread*wires}

* The 40 and 60 % copies run at tt only, which keeps the ss and ff runs near 20 minutes.
.if (vdd == 0.7)

* 40 % strobe through a kit inverter into one dcc on its own ammeter, dly input as load
Vs40 s40 0 PULSE(0 {vdd} 20p 15p 15p {0.6/6g-15p} {1/6g})
Nsp40 in40 s40 vdd vdd pmos_lvt l=20n nfin=4
Nsn40 in40 s40 vss vss nmos_lvt l=20n nfin=4
Cwi40 in40 vss {0.15f*cspread*wires}
Va40 vdd vdda40 0
xdcc40 in40 out40 d0 d1 d2 d3 d4 d5 d6 nbias pbias vdda40 vss dcc
Cwo40 out40 vss {0.15f*cspread*wires}
Nlp40 ld40 out40 vdd vdd pmos_lvt l=20n nfin=4
Nln40 ld40 out40 vss vss nmos_lvt l=20n nfin=4
Cwl40 ld40 vss {0.15f*cspread*wires}
Nmp40 le40 ld40 vdd vdd pmos_lvt l=20n nfin=4
Nmn40 le40 ld40 vss vss nmos_lvt l=20n nfin=4
Cwm40 le40 vss {0.15f*cspread*wires}

* 60 % strobe through a kit inverter into one dcc on its own ammeter, dly input as load
Vs60 s60 0 PULSE(0 {vdd} 20p 15p 15p {0.4/6g-15p} {1/6g})
Nsp60 in60 s60 vdd vdd pmos_lvt l=20n nfin=4
Nsn60 in60 s60 vss vss nmos_lvt l=20n nfin=4
Cwi60 in60 vss {0.15f*cspread*wires}
Va60 vdd vdda60 0
xdcc60 in60 out60 d0 d1 d2 d3 d4 d5 d6 nbias pbias vdda60 vss dcc
Cwo60 out60 vss {0.15f*cspread*wires}
Nlp60 ld60 out60 vdd vdd pmos_lvt l=20n nfin=4
Nln60 ld60 out60 vss vss nmos_lvt l=20n nfin=4
Cwl60 ld60 vss {0.15f*cspread*wires}
Nmp60 le60 ld60 vdd vdd pmos_lvt l=20n nfin=4
Nmn60 le60 ld60 vss vss nmos_lvt l=20n nfin=4
Cwm60 le60 vss {0.15f*cspread*wires}

.endif

* ff needs a 1 ps maximum step to converge
.param tmax = {vdd > 0.72 ? 1p : 2p}
.csparam tmax = {tmax}

.control
* Start from zero, because the operating point does not converge at ff.
tran 1p 98000p 0 $&tmax uic
rusage time
let tstop = 0
let tstop = time[length(time)-1]
if tstop < 97999p
  echo "dcc_tb: stopped early at $&tstop"
  quit 1
end

* Read one high pulse that starts 1.75 periods after a code change. It ends before the next change,
* so no measured edge is in flight while the code pins switch.
let per = 1/6e9
let slot = 4*per
let t0 = 12000p
let vh = v(vdd)[length(time)-1]/2
let ncode = 128
let typical = 0
if abs(2*vh - 0.7) < 1m
  let typical = 1
end

* measure 32 % input
echo "dcc_tb: measuring 32 % input"
let duty = vector(ncode)
let mid = vector(ncode)
let swing = vector(ncode)
let c = 0
while c < ncode
  let t1 = t0 + c*slot + 1.75*per
  let t2 = t1 + per
  let tor = 0
  let tof = 0
  meas tran tor when v(out32)=$&vh rise=1 from=$&t1
  meas tran tof when v(out32)=$&vh fall=1 from=$&tor
  meas tran vlo min v(out32) from=$&t1 to=$&t2
  meas tran vhi max v(out32) from=$&t1 to=$&t2
  let duty[c] = (tof - tor)/per
  let mid[c] = (tor + tof)/2 - t0 - c*slot
  let swing[c] = (vhi - vlo)/(2*vh)
  if tof <= tor
    let swing[c] = 0
  end
  let c = c + 1
end
meas tran tir when v(in32)=$&vh rise=1 from=$&t1
meas tran tif when v(in32)=$&vh fall=1 from=$&tir
let dutyin = (tif - tir)/per

* step, centre movement and swing over the code, steps only between codes that both swing fully
let c = 0
let stepmax = -1
let stepmin = 1
let midmax = 0
let swingmin = swing[0]
let lost = 0
while c < ncode
  let a1 = duty[c]
  let a2 = mid[c]*1e12
  let a3 = swing[c]
  echo "dcc_tb: in 32 code $&c duty $&a1 centre_ps $&a2 swing $&a3"
  if swing[c] < swingmin
    let swingmin = swing[c]
  end
  if swing[c] < 0.9
    let lost = lost + 1
  end
  let ok = 0
  if c > 0
    if swing[c] >= 0.9
      if swing[c-1] >= 0.9
        let ok = 1
      end
    end
  end
  if ok > 0
    let step = duty[c] - duty[c-1]
    let dm = mid[c] - mid[c-1]
    let dm = dm - per*floor(dm/per + 0.5)
    if step > stepmax
      let stepmax = step
    end
    if step < stepmin
      let stepmin = step
    end
    if abs(dm) > midmax
      let midmax = abs(dm)
    end
  end
  let c = c + 1
end
let rng = duty[ncode-1] - duty[0]
let lo = duty[0]
let hi = duty[ncode-1]
let dmid = duty[64]
let smax = stepmax*per*1e12
let smin = stepmin*per*1e12
let cm = midmax*1e12
echo "duty_in_32 = $&dutyin"
echo "duty_code0_32 = $&lo"
echo "duty_code64_32 = $&dmid"
echo "duty_code127_32 = $&hi"
echo "range_32 = $&rng"
echo "step_max_ps_32 = $&smax"
echo "step_min_ps_32 = $&smin"
echo "centre_step_max_ps_32 = $&cm"
echo "swing_min_32 = $&swingmin"
echo "lost_codes_32 = $&lost"

* measure 50 % input
echo "dcc_tb: measuring 50 % input"
let duty = vector(ncode)
let mid = vector(ncode)
let swing = vector(ncode)
let c = 0
while c < ncode
  let t1 = t0 + c*slot + 1.75*per
  let t2 = t1 + per
  let tor = 0
  let tof = 0
  meas tran tor when v(out50)=$&vh rise=1 from=$&t1
  meas tran tof when v(out50)=$&vh fall=1 from=$&tor
  meas tran vlo min v(out50) from=$&t1 to=$&t2
  meas tran vhi max v(out50) from=$&t1 to=$&t2
  let duty[c] = (tof - tor)/per
  let mid[c] = (tor + tof)/2 - t0 - c*slot
  let swing[c] = (vhi - vlo)/(2*vh)
  if tof <= tor
    let swing[c] = 0
  end
  let c = c + 1
end
meas tran tir when v(in50)=$&vh rise=1 from=$&t1
meas tran tif when v(in50)=$&vh fall=1 from=$&tir
let dutyin = (tif - tir)/per

* step, centre movement and swing over the code, steps only between codes that both swing fully
let c = 0
let stepmax = -1
let stepmin = 1
let midmax = 0
let swingmin = swing[0]
let lost = 0
while c < ncode
  let a1 = duty[c]
  let a2 = mid[c]*1e12
  let a3 = swing[c]
  echo "dcc_tb: in 50 code $&c duty $&a1 centre_ps $&a2 swing $&a3"
  if swing[c] < swingmin
    let swingmin = swing[c]
  end
  if swing[c] < 0.9
    let lost = lost + 1
  end
  let ok = 0
  if c > 0
    if swing[c] >= 0.9
      if swing[c-1] >= 0.9
        let ok = 1
      end
    end
  end
  if ok > 0
    let step = duty[c] - duty[c-1]
    let dm = mid[c] - mid[c-1]
    let dm = dm - per*floor(dm/per + 0.5)
    if step > stepmax
      let stepmax = step
    end
    if step < stepmin
      let stepmin = step
    end
    if abs(dm) > midmax
      let midmax = abs(dm)
    end
  end
  let c = c + 1
end
let rng = duty[ncode-1] - duty[0]
let lo = duty[0]
let hi = duty[ncode-1]
let dmid = duty[64]
let smax = stepmax*per*1e12
let smin = stepmin*per*1e12
let cm = midmax*1e12
echo "duty_in_50 = $&dutyin"
echo "duty_code0_50 = $&lo"
echo "duty_code64_50 = $&dmid"
echo "duty_code127_50 = $&hi"
echo "range_50 = $&rng"
echo "step_max_ps_50 = $&smax"
echo "step_min_ps_50 = $&smin"
echo "centre_step_max_ps_50 = $&cm"
echo "swing_min_50 = $&swingmin"
echo "lost_codes_50 = $&lost"

* measure 68 % input
echo "dcc_tb: measuring 68 % input"
let duty = vector(ncode)
let mid = vector(ncode)
let swing = vector(ncode)
let c = 0
while c < ncode
  let t1 = t0 + c*slot + 1.75*per
  let t2 = t1 + per
  let tor = 0
  let tof = 0
  meas tran tor when v(out68)=$&vh rise=1 from=$&t1
  meas tran tof when v(out68)=$&vh fall=1 from=$&tor
  meas tran vlo min v(out68) from=$&t1 to=$&t2
  meas tran vhi max v(out68) from=$&t1 to=$&t2
  let duty[c] = (tof - tor)/per
  let mid[c] = (tor + tof)/2 - t0 - c*slot
  let swing[c] = (vhi - vlo)/(2*vh)
  if tof <= tor
    let swing[c] = 0
  end
  let c = c + 1
end
meas tran tir when v(in68)=$&vh rise=1 from=$&t1
meas tran tif when v(in68)=$&vh fall=1 from=$&tir
let dutyin = (tif - tir)/per

* step, centre movement and swing over the code, steps only between codes that both swing fully
let c = 0
let stepmax = -1
let stepmin = 1
let midmax = 0
let swingmin = swing[0]
let lost = 0
while c < ncode
  let a1 = duty[c]
  let a2 = mid[c]*1e12
  let a3 = swing[c]
  echo "dcc_tb: in 68 code $&c duty $&a1 centre_ps $&a2 swing $&a3"
  if swing[c] < swingmin
    let swingmin = swing[c]
  end
  if swing[c] < 0.9
    let lost = lost + 1
  end
  let ok = 0
  if c > 0
    if swing[c] >= 0.9
      if swing[c-1] >= 0.9
        let ok = 1
      end
    end
  end
  if ok > 0
    let step = duty[c] - duty[c-1]
    let dm = mid[c] - mid[c-1]
    let dm = dm - per*floor(dm/per + 0.5)
    if step > stepmax
      let stepmax = step
    end
    if step < stepmin
      let stepmin = step
    end
    if abs(dm) > midmax
      let midmax = abs(dm)
    end
  end
  let c = c + 1
end
let rng = duty[ncode-1] - duty[0]
let lo = duty[0]
let hi = duty[ncode-1]
let dmid = duty[64]
let smax = stepmax*per*1e12
let smin = stepmin*per*1e12
let cm = midmax*1e12
echo "duty_in_68 = $&dutyin"
echo "duty_code0_68 = $&lo"
echo "duty_code64_68 = $&dmid"
echo "duty_code127_68 = $&hi"
echo "range_68 = $&rng"
echo "step_max_ps_68 = $&smax"
echo "step_min_ps_68 = $&smin"
echo "centre_step_max_ps_68 = $&cm"
echo "swing_min_68 = $&swingmin"
echo "lost_codes_68 = $&lost"

if typical > 0
* measure 40 % input
  echo "dcc_tb: measuring 40 % input"
  let duty = vector(ncode)
  let mid = vector(ncode)
  let swing = vector(ncode)
  let c = 0
  while c < ncode
    let t1 = t0 + c*slot + 1.75*per
    let t2 = t1 + per
    let tor = 0
    let tof = 0
    meas tran tor when v(out40)=$&vh rise=1 from=$&t1
    meas tran tof when v(out40)=$&vh fall=1 from=$&tor
    meas tran vlo min v(out40) from=$&t1 to=$&t2
    meas tran vhi max v(out40) from=$&t1 to=$&t2
    let duty[c] = (tof - tor)/per
    let mid[c] = (tor + tof)/2 - t0 - c*slot
    let swing[c] = (vhi - vlo)/(2*vh)
    if tof <= tor
      let swing[c] = 0
    end
    let c = c + 1
  end
  meas tran tir when v(in40)=$&vh rise=1 from=$&t1
  meas tran tif when v(in40)=$&vh fall=1 from=$&tir
  let dutyin = (tif - tir)/per

* step, centre movement and swing over the code, steps only between codes that both swing fully
  let c = 0
  let stepmax = -1
  let stepmin = 1
  let midmax = 0
  let swingmin = swing[0]
  let lost = 0
  while c < ncode
    let a1 = duty[c]
    let a2 = mid[c]*1e12
    let a3 = swing[c]
    echo "dcc_tb: in 40 code $&c duty $&a1 centre_ps $&a2 swing $&a3"
    if swing[c] < swingmin
      let swingmin = swing[c]
    end
    if swing[c] < 0.9
      let lost = lost + 1
    end
    let ok = 0
    if c > 0
      if swing[c] >= 0.9
        if swing[c-1] >= 0.9
          let ok = 1
        end
      end
    end
    if ok > 0
      let step = duty[c] - duty[c-1]
      let dm = mid[c] - mid[c-1]
      let dm = dm - per*floor(dm/per + 0.5)
      if step > stepmax
        let stepmax = step
      end
      if step < stepmin
        let stepmin = step
      end
      if abs(dm) > midmax
        let midmax = abs(dm)
      end
    end
    let c = c + 1
  end
  let rng = duty[ncode-1] - duty[0]
  let lo = duty[0]
  let hi = duty[ncode-1]
  let dmid = duty[64]
  let smax = stepmax*per*1e12
  let smin = stepmin*per*1e12
  let cm = midmax*1e12
  echo "duty_in_40 = $&dutyin"
  echo "duty_code0_40 = $&lo"
  echo "duty_code64_40 = $&dmid"
  echo "duty_code127_40 = $&hi"
  echo "range_40 = $&rng"
  echo "step_max_ps_40 = $&smax"
  echo "step_min_ps_40 = $&smin"
  echo "centre_step_max_ps_40 = $&cm"
  echo "swing_min_40 = $&swingmin"
  echo "lost_codes_40 = $&lost"
end

if typical > 0
* measure 60 % input
  echo "dcc_tb: measuring 60 % input"
  let duty = vector(ncode)
  let mid = vector(ncode)
  let swing = vector(ncode)
  let c = 0
  while c < ncode
    let t1 = t0 + c*slot + 1.75*per
    let t2 = t1 + per
    let tor = 0
    let tof = 0
    meas tran tor when v(out60)=$&vh rise=1 from=$&t1
    meas tran tof when v(out60)=$&vh fall=1 from=$&tor
    meas tran vlo min v(out60) from=$&t1 to=$&t2
    meas tran vhi max v(out60) from=$&t1 to=$&t2
    let duty[c] = (tof - tor)/per
    let mid[c] = (tor + tof)/2 - t0 - c*slot
    let swing[c] = (vhi - vlo)/(2*vh)
    if tof <= tor
      let swing[c] = 0
    end
    let c = c + 1
  end
  meas tran tir when v(in60)=$&vh rise=1 from=$&t1
  meas tran tif when v(in60)=$&vh fall=1 from=$&tir
  let dutyin = (tif - tir)/per

* step, centre movement and swing over the code, steps only between codes that both swing fully
  let c = 0
  let stepmax = -1
  let stepmin = 1
  let midmax = 0
  let swingmin = swing[0]
  let lost = 0
  while c < ncode
    let a1 = duty[c]
    let a2 = mid[c]*1e12
    let a3 = swing[c]
    echo "dcc_tb: in 60 code $&c duty $&a1 centre_ps $&a2 swing $&a3"
    if swing[c] < swingmin
      let swingmin = swing[c]
    end
    if swing[c] < 0.9
      let lost = lost + 1
    end
    let ok = 0
    if c > 0
      if swing[c] >= 0.9
        if swing[c-1] >= 0.9
          let ok = 1
        end
      end
    end
    if ok > 0
      let step = duty[c] - duty[c-1]
      let dm = mid[c] - mid[c-1]
      let dm = dm - per*floor(dm/per + 0.5)
      if step > stepmax
        let stepmax = step
      end
      if step < stepmin
        let stepmin = step
      end
      if abs(dm) > midmax
        let midmax = abs(dm)
      end
    end
    let c = c + 1
  end
  let rng = duty[ncode-1] - duty[0]
  let lo = duty[0]
  let hi = duty[ncode-1]
  let dmid = duty[64]
  let smax = stepmax*per*1e12
  let smin = stepmin*per*1e12
  let cm = midmax*1e12
  echo "duty_in_60 = $&dutyin"
  echo "duty_code0_60 = $&lo"
  echo "duty_code64_60 = $&dmid"
  echo "duty_code127_60 = $&hi"
  echo "range_60 = $&rng"
  echo "step_max_ps_60 = $&smax"
  echo "step_min_ps_60 = $&smin"
  echo "centre_step_max_ps_60 = $&cm"
  echo "swing_min_60 = $&swingmin"
  echo "lost_codes_60 = $&lost"
end

* supply current of the 50 % copy
meas tran idd avg i(Va50) from=$&t0
let idd_ua = idd*1e6
let pwr_uw = idd_ua*2*vh
echo "idd_ua = $&idd_ua"
echo "power_uw = $&pwr_uw"
.endc
.end
