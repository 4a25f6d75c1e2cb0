sampler unit testbench
.include header.spice
.include cells.spice

.param per=166.67p
.param tdata=140p
.param tsweep={tdata+24*per}
.param first={60*per}
.param seg={30*per}
.param pred=2.88m
.param cm=0.42

* supplies, the sampler on its own rail for its current
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Vss vss 0 0

* strobe through a kit inverter
Vck ckin 0 pulse({vdd} 0 50p 15p 15p {per/2-15p} {per})
Nckp clk ckin vdd vdd pmos_lvt l=20n nfin=6
Nckn clk ckin vss vss nmos_lvt l=20n nfin=6
Cwck clk vss {0.15f*cspread*wires}

* trim code, 32 during the alternating phases, then 0 to 63
* The code node carries the code plus one half so that floor() never sits on an integer.
Bcode code 0 V={0.5 + (time < tsweep ? 32 : (time < tsweep+first ? 0 : min(63, 1+floor((time-tsweep-first)/seg))))}
Bt0 t0r 0 V={vdd*(floor(v(code))-2*floor(v(code)/2))}
Bt1 t1r 0 V={vdd*(floor(v(code)/2)-2*floor(v(code)/4))}
Bt2 t2r 0 V={vdd*(floor(v(code)/4)-2*floor(v(code)/8))}
Bt3 t3r 0 V={vdd*(floor(v(code)/8)-2*floor(v(code)/16))}
Bt4 t4r 0 V={vdd*(floor(v(code)/16)-2*floor(v(code)/32))}
Bt5 t5r 0 V={vdd*(floor(v(code)/32)-2*floor(v(code)/64))}
Rt0 t0r t0 1k
Rt1 t1r t1 1k
Rt2 t2r t2 1k
Rt3 t3r t3 1k
Rt4 t4r t4 1k
Rt5 t5r t5 1k
Ct0 t0 0 10f
Ct1 t1 0 10f
Ct2 t2 0 10f
Ct3 t3 0 10f
Ct4 t4 0 10f
Ct5 t5 0 10f

* tracking loop, lowers the input after a one and raises it after a zero
* The step is coarse while code 0 is first found, then fine. Each new code adds the expected step.
Ctrack vtrack 0 1p
Rtrack vtrack 0 1e12
Btrack 0 vtrack I={(v(ql) > vdd/2 ? 1 : -1) * 1p/per * (time < tsweep ? 0 : (time < tsweep+24*per ? 2m : (time < tsweep+36*per ? 0.5m : 0.2m)))}

* differential input, alternating +-30 mV then +-3 mV at 6 Gb/s, then the loop
Bsign sign 0 V={1 - 2*(floor((time-tdata)/per + 1) - 2*floor((floor((time-tdata)/per) + 1)/2))}
Bdiff diffr 0 V={time < tdata+12*per ? 30m*v(sign) : (time < tsweep ? 3m*v(sign) : v(vtrack) + pred*(v(code)-32.5))}
Rdiff diffr diff 1k
Cdiff diff 0 8f
Bp srcp 0 V={cm + v(diff)/2}
Bn srcn 0 V={cm - v(diff)/2}
Rsrcp srcp inp 200
Rsrcn srcn inn 200

* device under test
Xdut inp inn clk q t0 t1 t2 t3 t4 t5 vdut vss sampler

* demux input as load
Nlp ql q vdd vdd pmos_lvt l=20n nfin=2
Nln ql q vss vss nmos_lvt l=20n nfin=2
Cwq ql vss {0.15f*cspread*wires}

.ic v(vtrack)=0
.tran 2p {tsweep+first+63*seg}

.control
set noaskquit
run
echo "sampler_tb: transient done, checking decisions"
let per = 166.67e-12
let half = vecmax(v(vdd))/2
let supply = vecmax(v(vdd))

* check decisions, q must follow the sign of the input at each rising edge
let errors = 0
let k = 1
while k < 24
  let tk = 62e-12 + k*per + 100e-12
  meas tran qk find v(q) at=$&tk
  let want = 1 - (k - 2*floor(k/2))
  if abs(qk/supply - want) > 0.5
    let errors = errors + 1
  end
  let k = k + 1
end

* clk to q over the +-30 mV phase, and clk to decision over the +-3 mV phase
let worstq = 0
let worstdec = 0
let k = 2
while k < 24
  let tk = 30e-12 + k*per
  meas tran dq trig v(clk) val=$&half td=$&tk rise=1 targ v(q) val=$&half td=$&tk cross=1
  if k < 12
    if dq > worstq
      let worstq = dq
    end
  end
  if k >= 14
    if (k - 2*floor(k/2)) = 0
      meas tran dd trig v(clk) val=$&half td=$&tk rise=1 targ v(xdut.setp) val=$&half td=$&tk rise=1
    else
      meas tran dd trig v(clk) val=$&half td=$&tk rise=1 targ v(xdut.setn) val=$&half td=$&tk rise=1
    end
    if dd > worstdec
      let worstdec = dd
    end
  end
  let k = k + 1
end
meas tran idut avg i(vdut) from=400p to=2.1n

* read the trip point of every code, the loop input averaged over its last eight decisions
echo "sampler_tb: reading trip points"
let tsweep = 140e-12 + 24*per
let trips = vector(64)
let k = 0
while k < 64
  let tend = tsweep + 60*per + k*30*per
  let tbeg = tend - 8*per
  meas tran trip avg v(diff) from=$&tbeg to=$&tend
  let trips[k] = trip*1000
  let k = k + 1
end

* range, steps and monotonicity
let steps = trips[1,63] - trips[0,62]
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let nonmono = 0
let k = 0
while k < 63
  if steps[k] <= 0
    let nonmono = nonmono + 1
  end
  let k = k + 1
end

* report
let sampler_errors = errors
let sampler_clk_q_ps = worstq*1e12
let sampler_decision_3mv_ps = worstdec*1e12
let sampler_power_uw = -idut*supply*1e6
let sampler_trip_code0_mv = trips[0]
let sampler_trip_code32_mv = trips[32]
let sampler_trip_code63_mv = trips[63]
let sampler_step_max_mv = step_max
let sampler_step_min_mv = step_min
let sampler_nonmonotonic = nonmono
print sampler_errors sampler_clk_q_ps sampler_decision_3mv_ps sampler_power_uw
print sampler_trip_code0_mv sampler_trip_code32_mv sampler_trip_code63_mv
print sampler_step_max_mv sampler_step_min_mv sampler_nonmonotonic
let k = 0
while k < 64
  let value = trips[k]
  echo "sampler_trip_mv_$&k = $&value"
  let k = k + 1
end
.endc
.end
