sampler unit testbench
.include header.spice
.include cells.spice

.param per=166.67p
.param tfirst=300p
.param tsweep={tfirst+16*per}
.param slot={11*per}
.param codes=64
* input common mode at rxamp's reference, 0.63 vdd
* The trim step moves with the common mode (at ff, 4.04 mV at 0.42 V against 2.93 mV at 0.463 V), so
* the source must sit where rxamp holds its outputs.
.param cm={0.63*vdd}
.param dccode=32

* supplies and bias, the sampler on its own rail for its current
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
Iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd 0 bias

* strobe through a kit inverter, first rise at tfirst
Vck ckin 0 pulse({vdd} 0 {tfirst-15p} 15p 15p {per/2-15p} {per})
Nckp clk ckin vdd vdd pmos_lvt l=20n nfin=6
Nckn clk ckin 0 0 nmos_lvt l=20n nfin=6
Cwck clk 0 {0.15f*cspread*wires}

* run low for the first four decisions
Vrun run0 0 pwl(0 0 {tfirst+3.5*per} 0 {tfirst+3.5*per+20p} {vdd})
Rrun run0 run 1k
Crun run 0 2f

* trim code, dccode until tsweep, then one slot of eleven decisions a code, 0 to 63
* The code node carries the code plus one half so that floor() never sits on an integer.
Bcode code 0 V={0.5 + (time < tsweep-per/2 ? dccode : min(codes-1, floor((time-tsweep+per/2)/slot)))}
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

* binary search of the input in every slot
* Decision j of a slot, j = 0 to 9, moves the input by 128 mV / 2^j against q, from 0 at the first
* decision, so the search reaches +-255.75 mV and its last point sits within 0.25 mV of the trip
* point. The eleventh decision of a slot clears the search.
* Each move is made 80 ps to 110 ps after its rising edge, once q has settled, and reaches the input
* without the data filter, so that a 128 mV move settles to about 0.1 mV by the next decision. A
* move made later misread trip points near the search's first points by up to 3 mV.
.param tupd=80p
.param wupd=30p
Bphase phase 0 V={(time-tsweep)/per - floor((time-tsweep)/per)}
Bindex index 0 V={floor((time-tsweep)/per) - 11*floor(floor((time-tsweep)/per)/11) + 0.5}
Csearch search 0 1p
Rsearch search 0 1e12
Bsearch 0 search I={(time < tsweep ? 0 : (v(phase) > tupd/per && v(phase) < (tupd+wupd)/per ? 1 : 0)) * (v(index) > 10 ? -v(search)*1p/3p : (v(q) > vdd/2 ? -1 : 1)*128m*pow(2, -floor(v(index)))*1p/wupd)}

* input, +30 mV then alternating +-30 mV at 6 Gb/s, then the search
Bsign sign 0 V={1 - 2*(floor((time-tfirst)/per + 1) - 2*floor((floor((time-tfirst)/per) + 1)/2))}
Bdiff diffr 0 V={time < tfirst+3.5*per ? 30m : 30m*v(sign)}
Rdiff diffr diff 1k
Cdiff diff 0 8f
Bin in 0 V={time < tsweep-per/2 ? v(diff) : v(search)}

* rxamp-like source, 1.3k and 6 fF a side around cm
Bp srcp 0 V={cm + v(in)/2}
Bn srcn 0 V={cm - v(in)/2}
Rsrcp srcp inp 1.3k
Rsrcn srcn inn 1.3k
Cinp inp 0 6f
Cinn inn 0 6f

* device under test
Xdut inp inn clk run q t0 t1 t2 t3 t4 t5 nbias vdut 0 sampler

* demux input as load
Nlp ql q vdd vdd pmos_lvt l=20n nfin=2
Nln ql q 0 0 nmos_lvt l=20n nfin=2
Cwq ql 0 {0.15f*cspread*wires}

.ic v(search)=0 v(q)=0 v(xdut.qb)={vdd}
.tran 1p {tsweep+codes*slot} 0 1p

.control
set noaskquit

* step the code through its operating point and read the trim gate difference
echo "sampler_tb: ladder at each code"
set ladder = ( )
set k = 0
repeat 64
  alterparam dccode = $k
  reset
  op
  let gates = (v(xdut.tn) - v(xdut.tp))*1000
  set ladder = ( $ladder "$&gates" )
  let kn = $k + 1
  set k = "$&kn"
end
alterparam dccode = 32
reset

echo "sampler_tb: transient"
run
let last = time[length(time)-1]
echo "tran-end $&last"
let stop = 300e-12 + 16*166.67e-12 + 64*11*166.67e-12
if last < stop - 1e-12
  echo "Error: transient stopped at $&last s"
end
echo "sampler_tb: transient done, checking decisions"
let per = 166.67e-12
let tfirst = 300e-12
let supply = vecmax(v(vdd))
let half = supply/2

* q must stay low while run is low, with +30 mV at the input
let held = 0
let k = 0
while k < 4
  let tk = tfirst + k*per + 100e-12
  meas tran qk find v(q) at=$&tk
  if qk > half
    let held = held + 1
  end
  let k = k + 1
end

* q must follow the sign of the input at each rising edge once run is high
let errors = 0
let worstq = 0
let k = 4
while k < 16
  let tk = tfirst + k*per + 100e-12
  meas tran qk find v(q) at=$&tk
  let want = 1 - (k - 2*floor(k/2))
  if abs(qk/supply - want) > 0.5
    let errors = errors + 1
  end
  let tk = tfirst + k*per - 20e-12
  meas tran dq trig v(clk) val=$&half td=$&tk rise=1 targ v(q) val=$&half td=$&tk cross=1
  if dq > worstq
    let worstq = dq
  end
  let k = k + 1
end
let tfrom = tfirst + 4*per
let tto = tfirst + 16*per
meas tran idut avg i(vdut) from=$&tfrom to=$&tto

* trip point of every code, the search value at its last decision
echo "sampler_tb: reading trip points"
let tsweep = tfirst + 16*per
let trips = vector(64)
let k = 0
while k < 64
  let tk = tsweep + (11*k + 10)*per + 60e-12
  meas tran trip find v(search) at=$&tk
  let trips[k] = trip*1000
  let k = k + 1
end

* gate difference steps of the ladder alone
let gates = vector(64)
let k = 0
while k < 64
  let kk = k + 1
  set kk = "$&kk"
  let gates[k] = $ladder[$kk]
  let k = k + 1
end
let gate_steps = gates[1,63] - gates[0,62]

* range, steps and monotonicity
let steps = trips[1,63] - trips[0,62]
let nonmono = 0
let k = 0
while k < 63
  if steps[k] <= 0
    let nonmono = nonmono + 1
  end
  let k = k + 1
end

* report
let sampler_run_held_ones = held
let sampler_errors = errors
let sampler_clk_q_ps = worstq*1e12
let sampler_power_uw = -idut*supply*1e6
let sampler_trip_code0_mv = trips[0]
let sampler_trip_code32_mv = trips[32]
let sampler_trip_code63_mv = trips[63]
let sampler_step_mean_mv = (trips[63] - trips[0])/63
let sampler_step_max_mv = vecmax(steps)
let sampler_step_min_mv = vecmin(steps)
let sampler_nonmonotonic = nonmono
let sampler_gate_step_mean_mv = (gates[63] - gates[0])/63
let sampler_gate_step_max_mv = vecmax(gate_steps)
let sampler_gate_step_min_mv = vecmin(gate_steps)
let sampler_trim_gain = sampler_step_mean_mv/sampler_gate_step_mean_mv
print sampler_run_held_ones sampler_errors sampler_clk_q_ps sampler_power_uw
print sampler_trip_code0_mv sampler_trip_code32_mv sampler_trip_code63_mv
print sampler_step_mean_mv sampler_step_max_mv sampler_step_min_mv sampler_nonmonotonic
print sampler_gate_step_mean_mv sampler_gate_step_max_mv sampler_gate_step_min_mv sampler_trim_gain
let k = 0
while k < 64
  let value = trips[k]
  echo "sampler_trip_mv_$&k = $&value"
  let k = k + 1
end
.endc
.end
