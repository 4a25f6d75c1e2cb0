demux unit testbench
.include header.spice
.include cells.spice

* burst timing
* Burst 1 is BL32 (24 strobe rises) with CK duty 52 %, burst 2 is BL16 (16 rises) with 48 %.
* run falls 1.5 ns after the last strobe edge of burst 1 and 0.3 ns after that of burst 2.
.param per=166.67p
.param t1=0.8n
.param t2=7.3n
.param duty1=0.52
.param duty2=0.48

* supplies, each demux on its own for its current
Vdd vdd 0 {vdd}
Vdde vdde 0 {vdd}
Vddo vddo 0 {vdd}

* strobe, two bursts of 15 ps edges through inverters sized like the ckgen pin drivers
Vck1 cksrc ck1 pulse(0 {vdd} {t1-7.5p} 15p 15p {duty1*per-15p} {per} 24)
Vck2 ck1 0 pulse(0 {vdd} {t2-7.5p} 15p 15p {duty2*per-15p} {per} 16)
Vckb0 ckbsrc ckb1 {vdd}
Vckb1 ckb1 ckb2 pulse(0 {-vdd} {t1-7.5p} 15p 15p {duty1*per-15p} {per} 24)
Vckb2 ckb2 0 pulse(0 {-vdd} {t2-7.5p} 15p 15p {duty2*per-15p} {per} 16)
Nck1p ck1b cksrc vdd vdd pmos_lvt l=20n nfin=6
Nck1n ck1b cksrc 0 0 nmos_lvt l=20n nfin=4
Nck2p cke ck1b vdd vdd pmos_lvt l=20n nfin=16
Nck2n cke ck1b 0 0 nmos_lvt l=20n nfin=12
Nckb1p ckb1b ckbsrc vdd vdd pmos_lvt l=20n nfin=6
Nckb1n ckb1b ckbsrc 0 0 nmos_lvt l=20n nfin=4
Nckb2p cko ckb1b vdd vdd pmos_lvt l=20n nfin=16
Nckb2n cko ckb1b 0 0 nmos_lvt l=20n nfin=12

* sampler inputs, PRBS7 at 12 Gb/s, 30 mV each side of 0.42 V through 200 ohm
* The control section writes both levels before the transient.
Vinp inpsrc 0 pwl(0 0.405 1n 0.405)
Vinn innsrc 0 pwl(0 0.435 1n 0.435)
Rinp inpsrc inp 200
Rinn innsrc inn 200

* run as the gate drives it, through a 2-fin inverter
Vrun runsrc 0 pwl(0 {vdd} 0.29n {vdd} 0.31n 0 6.19n 0 6.21n {vdd} 6.79n {vdd} 6.81n 0 10.19n 0 10.21n {vdd})
Nrunp run runsrc vdd vdd pmos_lvt l=20n nfin=2
Nrunn run runsrc 0 0 nmos_lvt l=20n nfin=2

* even sampler on CK and odd sampler on CKB, trim code 32
* run from the demux's run line, and nbias at 0 so that the trim ladders carry no current, since no trim is needed here
xse inp inn cke run de 0 0 0 0 0 vdd 0 vdd 0 sampler
xso inp inn cko run do 0 0 0 0 0 vdd 0 vdd 0 sampler

* devices under test
xde de cke run qe0 qe1 qe2 qe3 wclke vdde 0 demux
xdo do cko run qo0 qo1 qo2 qo3 wclko vddo 0 demux

* wires between the blocks
Cwcke cke 0 {0.15f*cspread*wires}
Cwcko cko 0 {0.15f*cspread*wires}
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
let tstart = vector(2)
let tstart[0] = 0.8e-9
let tstart[1] = 7.3e-9
let rises = vector(2)
let rises[0] = 24
let rises[1] = 16

* write PRBS7 from seed 37 onto the sampler inputs
* Bit j of a burst is centred 20 ps after the source edge j/2, where the strobe reaches the
* sampler pins through its two inverters.
let nbits = 2*rises[0] + 2*rises[1]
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
let npoints = 12 + 4*nbits
let pwlp = vector(npoints)
let pwln = vector(npoints)
let cm = 0.42
let swing = 0.015
let p = 0
let pwlp[0] = 0
let pwlp[1] = cm - swing
let p = 2
let first = 0
let burst = 0
while burst lt 2
  let count = 2*rises[burst]
  let t0 = tstart[burst] + 20e-12
  let pwlp[p] = t0 - ui/2 - 15e-12
  let pwlp[p+1] = cm - swing
  let p = p + 2
  let j = 0
  while j lt count
    let level = cm + swing*(2*bits[first + j] - 1)
    let pwlp[p] = t0 + j*ui - ui/2 + 15e-12
    let pwlp[p+1] = level
    let pwlp[p+2] = t0 + j*ui + ui/2 - 15e-12
    let pwlp[p+3] = level
    let p = p + 4
    let j = j + 1
  end
  let pwlp[p] = t0 + count*ui - ui/2 + 15e-12
  let pwlp[p+1] = cm - swing
  let p = p + 2
  let first = first + count
  let burst = burst + 1
end
let pwlp[p] = 11e-9
let pwlp[p+1] = cm - swing
let p = p + 2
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

* check the operating point with run low, no initial conditions
* Both demuxes must sit in their cleared state, the even one with ck low and the odd one with ck high.
echo "demux_tb: operating point with run low"
op
let supply = v(vdd)
let half = supply/2
let op_errors = 0
foreach side xde. xdo.
  foreach node a_next a_next_k a b_next b c1_n c2_n c3_n load clkb
    let value = v($side$node)
    if abs(value) gt 0.1*supply
      echo "demux_tb: $side$node at $&value V in reset, expected low"
      let op_errors = op_errors + 1
    end
  end
  foreach node a_next_n a_hold a_n b_next_n b_n c1 c2 c3 armed_n load_n n0 n1 n2 n3 clk
    let value = v($side$node)
    if abs(value - supply) gt 0.1*supply
      echo "demux_tb: $side$node at $&value V in reset, expected high"
      let op_errors = op_errors + 1
    end
  end
end
foreach node cke qe0 qe1 qe2 qe3 wclke qo0 qo1 qo2 qo3 wclko
  let value = v($node)
  if abs(value) gt 0.1*supply
    echo "demux_tb: $node at $&value V in reset, expected low"
    let op_errors = op_errors + 1
  end
end
let value = v(cko)
if abs(value - supply) gt 0.1*supply
  echo "demux_tb: cko at $&value V in reset, expected high"
  let op_errors = op_errors + 1
end
echo "op_errors = $&op_errors"

* run two bursts from that operating point
echo "demux_tb: two bursts"
tran 1p 10.6n 0 1p
let tend = time[length(time)-1]
if tend lt 10.59e-9
  echo "Error: demux_tb stopped early at $&tend"
  quit 1
end
let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2

* read each demux at every falling edge of its wclk
echo "demux_tb: reading nibbles"
* Burst b has rises/4 falls. The first read must find the cleared nibble. Read m holds the bits of
* strobe rises 4m-3 to 4m, so the last read is the last data nibble, pushed out by the postamble.
let errors = vector(2)*0
let reads = vector(2)*0
let tfalls = vector(20)
let parity = 0
foreach side e o
  let fall = 1
  let burst = 0
  let first = 0
  while burst lt 2
    let nreads = rises[burst]/4
    let m = 0
    while m lt nreads
      let tf = -1
      meas tran tf when v(wclk$side)=$&half fall=$&fall
      if tf lt 0
        echo "Error: demux_tb found no wclk$side fall $&fall"
        quit 1
      end
      let tfalls[fall-1] = tf
      foreach i 0 1 2 3
        let level = -1
        meas tran level find v(q$side$i) at=$&tf
        let got = level gt half
        let want = 0
        if m gt 0
          let want = bits[first + 2*(4*(m-1) + $i) + parity]
        end
        if got ne want
          echo "demux_tb: q$side$i wrong at $&tf s (burst $&burst, read $&m)"
          let errors[parity] = errors[parity] + 1
        end
        let reads[parity] = reads[parity] + 1
      end
      let fall = fall + 1
      let m = m + 1
    end
    let first = first + 2*rises[burst]
    let burst = burst + 1
  end

  * check that no other wclk edge came, and that each read lies inside its burst
  let tlast = -1
  meas tran tlast when v(wclk$side)=$&half fall=LAST
  if abs(tlast - tfalls[fall-2]) gt 1e-12
    echo "demux_tb: wclk$side falls again at $&tlast s"
    let errors[parity] = errors[parity] + 1
  end
  if tfalls[5] gt 6.2e-9
    echo "demux_tb: wclk$side read 6 comes after run falls"
    let errors[parity] = errors[parity] + 1
  end
  if tfalls[6] lt 6.8e-9
    echo "demux_tb: wclk$side read 7 comes before run rises"
    let errors[parity] = errors[parity] + 1
  end
  let parity = parity + 1
end
let errors_even = errors[0]
let errors_odd = errors[1]
let bits_checked = reads[0] + reads[1]
echo "errors_even = $&errors_even"
echo "errors_odd = $&errors_odd"
echo "bits_checked = $&bits_checked"

* check the outputs are low while run is low, before, between and after the bursts
let reset_errors = 0
foreach tcheck 0.25e-9 6.4e-9 6.75e-9 10.5e-9
  foreach node qe0 qe1 qe2 qe3 wclke qo0 qo1 qo2 qo3 wclko
    let level = -1
    meas tran level find v($node) at=$tcheck
    if level gt 0.1*supply
      echo "demux_tb: $node high at $tcheck s with run low"
      let reset_errors = reset_errors + 1
    end
  end
end
echo "reset_errors = $&reset_errors"

* measure strobe to wclk, sampler clk to d and power
let t_ck_wclk = -1
let t_ckb_wclk = -1
meas tran t_ck_wclk trig v(cke) val=$&half rise=1 targ v(wclke) val=$&half rise=1
meas tran t_ckb_wclk trig v(cko) val=$&half rise=1 targ v(wclko) val=$&half rise=1
let ck_wclk_ps = t_ck_wclk*1e12
let ckb_wclk_ps = t_ckb_wclk*1e12
echo "ck_wclk_ps = $&ck_wclk_ps"
echo "ckb_wclk_ps = $&ckb_wclk_ps"
let odd = 0
foreach side e o
  let tpin = -1
  meas tran tpin when v(ck$side)=$&half rise=1
  let delay = tpin - 0.8e-9 - odd*0.52*per
  let worst = 0
  let tlast = -1
  meas tran tlast when v(d$side)=$&half cross=LAST
  let k = 1
  let tcross = 0
  while tcross lt tlast
    let tcross = -1
    meas tran tcross when v(d$side)=$&half cross=$&k
    let burst = 0
    if tcross gt 6.5e-9
      let burst = 1
    end
    let origin = tstart[burst] + delay + odd*(0.52 - 0.04*burst)*per
    let edge = origin + floor((tcross - origin)/per)*per
    if tcross - edge gt worst
      let worst = tcross - edge
    end
    let k = k + 1
  end
  let clk_d_ps = worst*1e12
  echo "sampler_clk_d_max_ps_$side = $&clk_d_ps"
  let odd = 1
end
let i_even = 0
let i_odd = 0
let i_idle = 0
meas tran i_even avg i(vdde) from=0.8n to=4.8n
meas tran i_odd avg i(vddo) from=0.8n to=4.8n
meas tran i_idle avg i(vdde) from=6.4n to=6.75n
let power_even_uw = -i_even*supply*1e6
let power_odd_uw = -i_odd*supply*1e6
let power_idle_uw = -i_idle*supply*1e6
echo "power_even_uw = $&power_even_uw"
echo "power_odd_uw = $&power_odd_uw"
echo "power_idle_uw = $&power_idle_uw"
.endc
.end
