dsk unit testbench
.include header.spice
.include cells.spice

* timing
* The code steps up by one every three strobe periods (hold), from code 0 at tcode. Each change comes
* about 40 ps before the strobe rises at in. The edges of the first period after a change are left
* out, so the figures give the settled delay of each code. The rising and falling edges of the
* second period are measured, and they leave the block before the next change.
.param period=166.667p hold={3*period} tsrc=100p tcode=754p

* supplies
Vdd vdd 0 {vdd}
Vdsk vddk 0 {vdd}

* strobe from a kit inverter pair into dist, 15 ps edges
Vsrc src 0 pulse(0 {vdd} {tsrc} 15p 15p {period/2-15p} {period})
Nd1n srcb src 0 0 nmos_lvt l=20n nfin=4
Nd1p srcb src vdd vdd pmos_lvt l=20n nfin=4
Nd2n dd srcb 0 0 nmos_lvt l=20n nfin=4
Nd2p dd srcb vdd vdd pmos_lvt l=20n nfin=4
Cw1 srcb 0 {0.15f*cspread*wires}
Cw2 dd 0 {0.15f*cspread*wires}
xdist dd in vdd 0 dist

* code pins through kit inverters, an up-counter from code 0
* Bit b of the count is a square wave of period 2^(b+1) holds, so each pin comes from one pulse.
Vp0 p0 0 pulse({vdd} 0 {tcode+hold-10p} 20p 20p {hold-20p} {2*hold})
Vp1 p1 0 pulse({vdd} 0 {tcode+2*hold-10p} 20p 20p {2*hold-20p} {4*hold})
Vp2 p2 0 pulse({vdd} 0 {tcode+4*hold-10p} 20p 20p {4*hold-20p} {8*hold})
Vp3 p3 0 pulse({vdd} 0 {tcode+8*hold-10p} 20p 20p {8*hold-20p} {16*hold})
Vp4 p4 0 pulse({vdd} 0 {tcode+16*hold-10p} 20p 20p {16*hold-20p} {32*hold})
Vp5 p5 0 pulse({vdd} 0 {tcode+32*hold-10p} 20p 20p {32*hold-20p} {64*hold})
Nc0n k0 p0 0 0 nmos_lvt l=20n nfin=1
Nc0p k0 p0 vdd vdd pmos_lvt l=20n nfin=1
Nc1n k1 p1 0 0 nmos_lvt l=20n nfin=1
Nc1p k1 p1 vdd vdd pmos_lvt l=20n nfin=1
Nc2n k2 p2 0 0 nmos_lvt l=20n nfin=1
Nc2p k2 p2 vdd vdd pmos_lvt l=20n nfin=1
Nc3n k3 p3 0 0 nmos_lvt l=20n nfin=1
Nc3p k3 p3 vdd vdd pmos_lvt l=20n nfin=1
Nc4n k4 p4 0 0 nmos_lvt l=20n nfin=1
Nc4p k4 p4 vdd vdd pmos_lvt l=20n nfin=1
Nc5n k5 p5 0 0 nmos_lvt l=20n nfin=1
Nc5p k5 p5 vdd vdd pmos_lvt l=20n nfin=1

* block on its own supply
xdsk in out k0 k1 k2 k3 k4 k5 vddk 0 dsk

* load, ckgen with the sampler and demux clock pins as in the delay bench
Cw3 out 0 {0.15f*cspread*wires}
xckg out ck ckb vdd 0 ckgen
Cck ck 0 {1.5f*cspread}
Cckb ckb 0 {1.5f*cspread}
Cw4 ck 0 {0.15f*cspread*wires}
Cw5 ckb 0 {0.15f*cspread*wires}

.tran 1p 32770p 0 1p

.control
echo "dsk_tb: transient of 64 codes to 32.77 ns"
run

* check the stop time
let tend = time[length(time)-1]
if tend < 32.769e-9
  echo "dsk_tb: ERROR transient stopped early"
  quit 1
end

let vh = v(vdd)[0]/2
let tp = 166.667e-12
let hold = 3*tp
let tcode = 754e-12
let mind = 20e-12

* delays of the rising and falling input edges of the second period after each change
* Every measurement starts from an impossible value, so a crossing that is not found shows up
* instead of leaving the figure of the previous code in place.
let ncode = 64
let dr = vector(ncode)
let df = vector(ncode)
let dutyin = vector(ncode)
let bad = 0
let k = 0
while k < ncode
  let ws = tcode + k*hold + 0.75*tp
  let we = tcode + (k+1)*hold
  let tin = -1
  let tinf = -1
  let tout = -1
  let toutf = -1
  meas tran tin when v(in)=$&vh rise=1 td=$&ws
  meas tran tinf when v(in)=$&vh fall=1 td=$&tin
  let tw = tin + mind
  meas tran tout when v(out)=$&vh rise=1 td=$&tw
  let tw = tinf + mind
  meas tran toutf when v(out)=$&vh fall=1 td=$&tw
  if tin < ws
    let bad = bad + 1
  end
  if tin > ws + tp
    let bad = bad + 1
  end
  if toutf > we
    echo "dsk_tb: ERROR code $&k leaves its falling edge after the next code change"
    let bad = bad + 1
  end
  if tout < tin
    let bad = bad + 1
  end
  if toutf < tinf
    let bad = bad + 1
  end
  let dr[k] = tout - tin
  let df[k] = toutf - tinf
  let dutyin[k] = (tinf - tin)/tp
  let k = k + 1
end
if bad > 0
  echo "dsk_tb: ERROR $&bad edges missing or out of their windows"
  quit 1
end

* every output edge one period after the last, so no runt and no lost pulse
let tlast = tcode + ncode*hold - tp
let nedge = 0
let lastr = 0
let badgap = 0
let tw = tcode
while tw < tlast
  let tr = -1
  meas tran tr when v(out)=$&vh rise=1 td=$&tw
  if tr < tw
    let badgap = badgap + 1
    let tw = tlast
  else
    if lastr > 0
      let gap = tr - lastr
      if gap < 0.5*tp
        let badgap = badgap + 1
      end
      if gap > 1.5*tp
        let badgap = badgap + 1
      end
    end
    let lastr = tr
    let nedge = nedge + 1
    let tw = tr + 1e-12
  end
end
let lastf = 0
let tw = tcode
while tw < tlast
  let tf = -1
  meas tran tf when v(out)=$&vh fall=1 td=$&tw
  if tf < tw
    let badgap = badgap + 1
    let tw = tlast
  else
    if lastf > 0
      let gap = tf - lastf
      if gap < 0.5*tp
        let badgap = badgap + 1
      end
      if gap > 1.5*tp
        let badgap = badgap + 1
      end
    end
    let lastf = tf
    let nedge = nedge + 1
    let tw = tf + 1e-12
  end
end

* steps between neighbouring codes, rising and falling edge
let smaxr = -1
let sminr = 1
let nmr = 0
let smaxf = -1
let sminf = 1
let nmf = 0
let k = 1
while k < ncode
  let s = dr[k] - dr[k-1]
  if s > smaxr
    let smaxr = s
  end
  if s < sminr
    let sminr = s
  end
  if s <= 0
    let nmr = nmr + 1
  end
  let s = df[k] - df[k-1]
  if s > smaxf
    let smaxf = s
  end
  if s < sminf
    let sminf = s
  end
  if s <= 0
    let nmf = nmf + 1
  end
  let k = k + 1
end

* duty change, the spread over the code of the falling less the rising delay
let skew = df - dr
let dcmax = vecmax(skew)
let dcmin = vecmin(skew)
let dutychange = (dcmax - dcmin)/tp*100
let dinmin = vecmin(dutyin)*100
let dinmax = vecmax(dutyin)*100

* block supply
let tstop = tcode + ncode*hold
meas tran idsk avg i(vdsk) from=$&tcode to=$&tstop
let power = -idsk*v(vddk)[0]*1e6

let rangeps = (dr[63] - dr[0])*1e12
let rangefps = (df[63] - df[0])*1e12
let d0 = dr[0]*1e12
let smaxrps = smaxr*1e12
let sminrps = sminr*1e12
let smaxfps = smaxf*1e12
let sminfps = sminf*1e12
echo "dsk_range_ps = $&rangeps"
echo "dsk_step_max_ps = $&smaxrps"
echo "dsk_step_min_ps = $&sminrps"
echo "dsk_nonmonotonic = $&nmr"
echo "dsk_fall_range_ps = $&rangefps"
echo "dsk_fall_step_max_ps = $&smaxfps"
echo "dsk_fall_step_min_ps = $&sminfps"
echo "dsk_fall_nonmonotonic = $&nmf"
echo "dsk_duty_change_pct = $&dutychange"
echo "dsk_delay_code0_ps = $&d0"
echo "dsk_in_duty_min_pct = $&dinmin"
echo "dsk_in_duty_max_pct = $&dinmax"
echo "dsk_out_edges = $&nedge"
echo "dsk_out_gap_faults = $&badgap"
echo "dsk_power_uw = $&power"

* table of every code
echo "dsk_tb: code rise_ps fall_ps fall_less_rise_ps"
let k = 0
while k < ncode
  let a = dr[k]*1e12
  let b = df[k]*1e12
  let c = b - a
  echo "code $&k $&a $&b $&c"
  let k = k + 1
end
if badgap > 0
  echo "dsk_tb: ERROR output edges missing or added"
  quit 1
end
.endc
.end
