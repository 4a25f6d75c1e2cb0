* gate fine delay testbench
.include header.spice
.include cells.spice

* The code sources carry only pA of gate leakage, and at the default abstol
* ngspice stops on a convergence failure at their branch currents.
.option abstol=1e-10

Vdd vdd 0 {vdd}

* bias from its own block on the bench reference
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
Iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd 0 bias

* drive enr through a 1-fin and a 2-fin inverter, like the gate's enable buffer
Ven enin 0 pwl(0 0 100p 0 115p {vdd})
Nenbp enb enin vdd vdd pmos_lvt l=20n nfin=1
Nenbn enb enin 0 0 nmos_lvt l=20n nfin=1
Nenrp enr enb vdd vdd pmos_lvt l=20n nfin=2
Nenrn enr enb 0 0 nmos_lvt l=20n nfin=2
Cen1 enb 0 {0.15f*cspread*wires}
Cen2 enr 0 {0.15f*cspread*wires}

* code levels, set by the control loop
Vf0 f0 0 pwl(0 0)
Vf1 f1 0 pwl(0 0)
Vf2 f2 0 pwl(0 0)
Vf3 f3 0 pwl(0 0)
Vf4 f4 0 pwl(0 0)

xfine enr f0 f1 f2 f3 f4 armed nbias vdd 0 gate_fine

* load armed as in the gate: the armedb inverter and one input of the shut gate
Narmp armedb armed vdd vdd pmos_lvt l=20n nfin=1
Narmn armedb armed 0 0 nmos_lvt l=20n nfin=1
Nshp shut armed vdd vdd pmos_lvt l=20n nfin=1
Nshn shut armed 0 0 nmos_lvt l=20n nfin=1
Carm armed 0 {0.15f*cspread*wires}

.control
set noaskquit

* read the supply for the code levels
op
let vsup = v(vdd)
setplot const
let vsup = op1.vsup
let delay = vector(32)

* run each code from its own operating point
* The run for code k stops at 0.5 ns plus 80 ps a code, past the slowest corner's opening.
let code = 0
while code < 32
  setplot const
  let level0 = vsup * (code % 2)
  let level1 = vsup * (floor(code / 2) % 2)
  let level2 = vsup * (floor(code / 4) % 2)
  let level3 = vsup * (floor(code / 8) % 2)
  let level4 = vsup * (floor(code / 16) % 2)
  alter @vf0[pwl] = [ 0 $&level0 ]
  alter @vf1[pwl] = [ 0 $&level1 ]
  alter @vf2[pwl] = [ 0 $&level2 ]
  alter @vf3[pwl] = [ 0 $&level3 ]
  alter @vf4[pwl] = [ 0 $&level4 ]
  let tstop = 500e-12 + code * 80e-12
  tran 1p $&tstop
  let tlast = time[length(time) - 1]
  if tlast < const.tstop - 1e-13
    echo "error: run stopped early at code $&const.code"
    quit 1
  end

  * measure enr to armed, and refuse a stale value
  let th = const.vsup / 2
  let dk = -1
  meas tran dk trig v(enr) val=$&th rise=1 targ v(armed) val=$&th rise=1
  if dk <= 0
    echo "error: no armed edge at code $&const.code"
    quit 1
  end
  let const.delay[const.code] = dk
  let dps = dk * 1e12
  echo "code $&const.code delay $&dps ps"
  let const.code = const.code + 1
end

* change the code from 0 to 31 at 50 ps, 50 ps before en rises
* The opening must match code 31 and armed must stay low, because the capacitors sit at vdd in
* both settings while en is low.
setplot const
alter @vf0[pwl] = [ 0 0 50p 0 65p $&vsup ]
alter @vf1[pwl] = [ 0 0 50p 0 65p $&vsup ]
alter @vf2[pwl] = [ 0 0 50p 0 65p $&vsup ]
alter @vf3[pwl] = [ 0 0 50p 0 65p $&vsup ]
alter @vf4[pwl] = [ 0 0 50p 0 65p $&vsup ]
tran 1p 3000p
if time[length(time) - 1] < 2999.9p
  echo "error: code change run stopped early"
  quit 1
end
let th = const.vsup / 2
let dk = -1
let early = 1
meas tran dk trig v(enr) val=$&th rise=1 targ v(armed) val=$&th rise=1
meas tran early max v(armed) from=0 to=100p
if dk <= 0
  echo "error: no armed edge after the code change"
  quit 1
end
let change_ps = (dk - const.delay[31]) * 1e12
let early_mv = early * 1e3
echo "gate_code_change_error_ps = $&change_ps"
echo "gate_code_change_armed_mv = $&early_mv"
if abs(change_ps) > 2 or early_mv > 100
  echo "error: the code change disturbed the delay line"
  quit 1
end

* report range and steps
setplot const
let step = delay[1,31] - delay[0,30]
let range_ps = (delay[31] - delay[0]) * 1e12
let code0_ps = delay[0] * 1e12
let step_max_ps = vecmax(step) * 1e12
let step_min_ps = vecmin(step) * 1e12
echo "gate_code0_delay_ps = $&code0_ps"
echo "gate_range_ps = $&range_ps"
echo "gate_step_max_ps = $&step_max_ps"
echo "gate_step_min_ps = $&step_min_ps"
.endc
.end
