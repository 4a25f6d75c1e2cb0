demux timing windows
.include header.spice
.include cells.spice

* one BL32 burst, 24 strobe rises from t1, CK duty 50 %
.param per=166.67p
.param t1=0.8n

* supplies
Vdd vdd 0 {vdd}

* strobe through inverters sized like the ckgen pin drivers
* The sampler pair has its own drivers. The d sweep pairs share a second pair of drivers.
Vck cksrc 0 pulse(0 {vdd} {t1-7.5p} 15p 15p {per/2-15p} {per} 24)
Vckb ckbsrc 0 pulse({vdd} 0 {t1-7.5p} 15p 15p {per/2-15p} {per} 24)
Nck1p ck1b cksrc vdd vdd pmos_lvt l=20n nfin=6
Nck1n ck1b cksrc 0 0 nmos_lvt l=20n nfin=4
Nck2p cke ck1b vdd vdd pmos_lvt l=20n nfin=16
Nck2n cke ck1b 0 0 nmos_lvt l=20n nfin=12
Nckb1p ckb1b ckbsrc vdd vdd pmos_lvt l=20n nfin=6
Nckb1n ckb1b ckbsrc 0 0 nmos_lvt l=20n nfin=4
Nckb2p cko ckb1b vdd vdd pmos_lvt l=20n nfin=16
Nckb2n cko ckb1b 0 0 nmos_lvt l=20n nfin=12
Nsk2p skce ck1b vdd vdd pmos_lvt l=20n nfin=16
Nsk2n skce ck1b 0 0 nmos_lvt l=20n nfin=12
Nskb2p skco ckb1b vdd vdd pmos_lvt l=20n nfin=16
Nskb2n skco ckb1b 0 0 nmos_lvt l=20n nfin=12

* sampler inputs, PRBS7 at 12 Gb/s, 30 mV each side of 0.42 V through 200 ohm
Vinp inpsrc 0 pwl(0 0.405 1n 0.405)
Vinn innsrc 0 pwl(0 0.435 1n 0.435)
Rinp inpsrc inp 200
Rinn innsrc inn 200

* run as the gate drives it
Vrun runsrc 0 pwl(0 {vdd} 0.29n {vdd} 0.31n 0 5.19n 0 5.21n {vdd})
Nrunp run runsrc vdd vdd pmos_lvt l=20n nfin=4
Nrunn run runsrc 0 0 nmos_lvt l=20n nfin=4

* sampler pair
* run from the demux's run line, and nbias at 0 so that the trim ladders carry no current, since no trim is needed here
xse inp inn cke run de 0 0 0 0 0 vdd 0 vdd 0 sampler
xso inp inn cko run do 0 0 0 0 0 vdd 0 vdd 0 sampler
xde de cke run qe0 qe1 qe2 qe3 wclke vdd 0 demux
xdo do cko run qo0 qo1 qo2 qo3 wclko vdd 0 demux

* d sweep pairs, d from a 2-fin inverter changing a set time after each strobe rise
* The control section writes the d sources for 10, 70, 80, 90 and 100 ps after the source edge.
.subckt sweep dsrce dsrco cke cko run vdd de do wclke wclko qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3
Nde de dsrce 0 0 nmos_lvt l=20n nfin=2
Npe de dsrce vdd vdd pmos_lvt l=20n nfin=2
Ndo do dsrco 0 0 nmos_lvt l=20n nfin=2
Npo do dsrco vdd vdd pmos_lvt l=20n nfin=2
Cwde de 0 {0.15f*cspread*wires}
Cwdo do 0 {0.15f*cspread*wires}
xde de cke run qe0 qe1 qe2 qe3 wclke vdd 0 demux
xdo do cko run qo0 qo1 qo2 qo3 wclko vdd 0 demux
xl0e qe0 vdd load
xl1e qe1 vdd load
xl2e qe2 vdd load
xl3e qe3 vdd load
xlwe wclke vdd load
xl0o qo0 vdd load
xl1o qo1 vdd load
xl2o qo2 vdd load
xl3o qo3 vdd load
xlwo wclko vdd load
.ends sweep
Vd1e d1e 0 pwl(0 0 1n 0)
Vd1o d1o 0 pwl(0 0 1n 0)
Vd2e d2e 0 pwl(0 0 1n 0)
Vd2o d2o 0 pwl(0 0 1n 0)
Vd3e d3e 0 pwl(0 0 1n 0)
Vd3o d3o 0 pwl(0 0 1n 0)
Vd4e d4e 0 pwl(0 0 1n 0)
Vd4o d4o 0 pwl(0 0 1n 0)
Vd5e d5e 0 pwl(0 0 1n 0)
Vd5o d5o 0 pwl(0 0 1n 0)
xs1 d1e d1o skce skco run vdd pe1 po1 w1e w1o q1e0 q1e1 q1e2 q1e3 q1o0 q1o1 q1o2 q1o3 sweep
xs2 d2e d2o skce skco run vdd pe2 po2 w2e w2o q2e0 q2e1 q2e2 q2e3 q2o0 q2o1 q2o2 q2o3 sweep
xs3 d3e d3o skce skco run vdd pe3 po3 w3e w3o q3e0 q3e1 q3e2 q3e3 q3o0 q3o1 q3o2 q3o3 sweep
xs4 d4e d4o skce skco run vdd pe4 po4 w4e w4o q4e0 q4e1 q4e2 q4e3 q4o0 q4o1 q4o2 q4o3 sweep
xs5 d5e d5o skce skco run vdd pe5 po5 w5e w5o q5e0 q5e1 q5e2 q5e3 q5o0 q5o1 q5o2 q5o3 sweep

* wires between the blocks
Cwcke cke 0 {0.15f*cspread*wires}
Cwcko cko 0 {0.15f*cspread*wires}
Cwskce skce 0 {0.15f*cspread*wires}
Cwskco skco 0 {0.15f*cspread*wires}
Cwde de 0 {0.15f*cspread*wires}
Cwdo do 0 {0.15f*cspread*wires}
Cwrun run 0 {0.15f*cspread*wires}

* gather inputs as loads
.subckt load in vdd
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in 0 0 nmos_lvt l=20n nfin=2
Cw in 0 {0.15f*cspread*wires}
.ends load
xl0e qe0 vdd load
xl1e qe1 vdd load
xl2e qe2 vdd load
xl3e qe3 vdd load
xlwe wclke vdd load
xl0o qo0 vdd load
xl1o qo1 vdd load
xl2o qo2 vdd load
xl3o qo3 vdd load
xlwo wclko vdd load

.control
set noaskquit
let per = 166.67e-12
let ui = per/2
let t1 = 0.8e-9
let rises = 24
let supply = @vdd[dc]

* generate PRBS7 from seed 37
let nbits = 2*rises
let bits = vector(nbits)
let state = 37
let k = 0
while k lt nbits
  let b6 = floor(state/64) - 2*floor(state/128)
  let b5 = floor(state/32) - 2*floor(state/64)
  let bit = b6 + b5 - 2*b6*b5
  let state = 2*state + bit - 128*floor((2*state + bit)/128)
  let bits[k] = bit
  let k = k + 1
end

* write the sampler inputs, bit j centred 20 ps after the source edge j/2
let npoints = 8 + 4*nbits
let pwlp = vector(npoints)
let pwln = vector(npoints)
let cm = 0.42
let swing = 0.015
let t0 = t1 + 20e-12
let pwlp[0] = 0
let pwlp[1] = cm - swing
let pwlp[2] = t0 - ui/2 - 15e-12
let pwlp[3] = cm - swing
let p = 4
let j = 0
while j lt nbits
  let level = cm + swing*(2*bits[j] - 1)
  let pwlp[p] = t0 + j*ui - ui/2 + 15e-12
  let pwlp[p+1] = level
  let pwlp[p+2] = t0 + j*ui + ui/2 - 15e-12
  let pwlp[p+3] = level
  let p = p + 4
  let j = j + 1
end
let pwlp[p] = t0 + nbits*ui - ui/2 + 15e-12
let pwlp[p+1] = cm - swing
let pwlp[p+2] = 6e-9
let pwlp[p+3] = cm - swing
let p = p + 4
let k = 0
while k lt p
  let pwln[k] = pwlp[k]
  let pwln[k+1] = 2*cm - pwlp[k+1]
  let k = k + 2
end
let pwlp_used = pwlp[0,p-1]
let pwln_used = pwln[0,p-1]
alter @vinp[pwl] = pwlp_used
alter @vinn[pwl] = pwln_used

* write the d sources of the sweep pairs, inverted for their inverters
* Strobe rise k of the even demux takes bit 2k-2 and that of the odd demux bit 2k-1.
let delays = vector(5)
let delays[0] = 10e-12
let delays[1] = 70e-12
let delays[2] = 80e-12
let delays[3] = 90e-12
let delays[4] = 100e-12
let npoints = 4 + 4*rises
let wave = vector(npoints)
* The field name is kept in a variable, because $side[pwl] would index the variable side.
set field = "[pwl]"
let pair = 0
foreach source vd1 vd2 vd3 vd4 vd5
  let odd = 0
  foreach side e o
    let wave[0] = 0
    let wave[1] = supply
    let previous = supply
    let p = 2
    let k = 0
    while k lt rises
      let edge = t1 + k*per + odd*per/2 + delays[pair]
      let level = supply*(1 - bits[2*k + odd])
      let wave[p] = edge - 7.5e-12
      let wave[p+1] = previous
      let wave[p+2] = edge + 7.5e-12
      let wave[p+3] = level
      let previous = level
      let p = p + 4
      let k = k + 1
    end
    let wave[p] = 6e-9
    let wave[p+1] = previous
    let p = p + 2
    let used = wave[0,p-1]
    alter @$source$side$field = used
    let odd = 1
  end
  let pair = pair + 1
end

* run the burst from the operating point with run low
echo "demux_window_tb: one burst"
tran 1p 5.5n 0 1p
let tend = time[length(time)-1]
if tend lt 5.49e-9
  echo "Error: demux_window_tb stopped early at $&tend"
  quit 1
end
let half = supply/2

* measure the output window of the sampler pair at every data read
echo "demux_window_tb: output window"
* Setup is the time from the last change of any q to the falling wclk edge that reads the
* nibble, hold the time from that edge to the next change of any q.
let odd = 0
foreach side e o
  let reads = vector(6)
  let k = 1
  while k le 6
    let tf = -1
    meas tran tf when v(wclk$side)=$&half fall=$&k
    let reads[k-1] = tf
    let k = k + 1
  end
  let setup = 1
  let hold = 1
  let last_hold = 1
  let errors = 0
  foreach i 0 1 2 3
    let tlast = -1
    meas tran tlast when v(q$side$i)=$&half cross=LAST
    let crossings = vector(40)*0
    let count = 0
    let tcross = 0
    while tcross lt tlast
      let tcross = -1
      let next = count + 1
      meas tran tcross when v(q$side$i)=$&half cross=$&next
      let crossings[count] = tcross
      let count = count + 1
    end
    let m = 1
    while m lt 6
      let tf = reads[m]
      let before = 1
      let after = 1
      let c = 0
      while c lt count
        if crossings[c] lt tf
          let before = tf - crossings[c]
        end
        if crossings[c] gt tf
          if crossings[c] - tf lt after
            let after = crossings[c] - tf
          end
        end
        let c = c + 1
      end
      if before lt setup
        let setup = before
      end
      if after lt hold
        let hold = after
      end
      if m eq 5
        if after lt last_hold
          let last_hold = after
        end
      end
      let level = -1
      meas tran level find v(q$side$i) at=$&tf
      if (level gt half) ne bits[2*(4*(m-1) + $i) + odd]
        let errors = errors + 1
      end
      let m = m + 1
    end
  end
  let setup_ps = setup*1e12
  let hold_ps = hold*1e12
  let last_hold_ps = last_hold*1e12
  echo "errors_$side = $&errors"
  echo "setup_min_ps_$side = $&setup_ps"
  echo "hold_min_ps_$side = $&hold_ps"
  echo "last_nibble_hold_ps_$side = $&last_hold_ps"
  let odd = 1
end

* count bit errors of each sweep pair and measure its d delay at the pins
echo "demux_window_tb: d sweep"
let latest = -1
let failed = 0
foreach copy 1 2 3 4 5
  let pair_errors = 0
  let odd = 0
  foreach side e o
    let m = 1
    while m lt 6
      let tf = -1
      let next = m + 1
      meas tran tf when v(w$copy$side)=$&half fall=$&next
      foreach i 0 1 2 3
        let level = -1
        meas tran level find v(q$copy$side$i) at=$&tf
        if (level gt half) ne bits[2*(4*(m-1) + $i) + odd]
          let pair_errors = pair_errors + 1
        end
      end
      let m = m + 1
    end
    let odd = 1
  end
  let tck = -1
  let td = -1
  meas tran tck when v(skce)=$&half rise=3
  meas tran td when v(pe$copy)=$&half cross=1 td=$&tck
  let delay = td - tck
  let delay_ps = (delay - per*floor(delay/per))*1e12
  echo "d_delay_ps_$copy = $&delay_ps"
  echo "d_errors_$copy = $&pair_errors"
  if pair_errors eq 0
    if failed eq 0
      let latest = delay_ps
    end
  else
    let failed = 1
  end
end
echo "d_latest_ps = $&latest"
.endc
.end
