* gate code delay testbench
.include header.spice
.include cells.spice

* The code and control sources carry only pA of gate leakage, and at the default abstol
* ngspice stops on a convergence failure at their branch currents.
.option abstol=1e-10
* At ff the gate capacitor devices leave internal nodes singular at the operating point.
* A 10 GOhm shunt on every node lets it converge and adds under 0.1 uA in all.
.option rshunt=1e10

* power the gate from its own rail to measure its current
Vdd vdd 0 {vdd}
Vddg vddg 0 {vdd}

* drive dqs through an inverter like the rxdqs output
Vdqs dqsin 0 pwl( 0 {vdd} 61840.0p {vdd} 61855.0p 0)
Ndqsp dqs dqsin vdd vdd pmos_lvt l=20n nfin=4
Ndqsn dqs dqsin 0 0 nmos_lvt l=20n nfin=4
Cdqs dqs 0 {0.15f*cspread*wires}

* drive en through a minimum inverter
Ven enin 0 pwl( 0 {vdd} 500.0p {vdd} 515.0p 0 700.0p 0 715.0p {vdd} 1000.0p {vdd} 1015.0p 0 1290.0p 0 1305.0p {vdd}
+ 1590.0p {vdd} 1605.0p 0 1970.0p 0 1985.0p {vdd} 2270.0p {vdd} 2285.0p 0 2740.0p 0 2755.0p {vdd}
+ 3040.0p {vdd} 3055.0p 0 3600.0p 0 3615.0p {vdd} 3900.0p {vdd} 3915.0p 0 4550.0p 0 4565.0p {vdd}
+ 4850.0p {vdd} 4865.0p 0 5590.0p 0 5605.0p {vdd} 5890.0p {vdd} 5905.0p 0 6720.0p 0 6735.0p {vdd}
+ 7020.0p {vdd} 7035.0p 0 7940.0p 0 7955.0p {vdd} 8240.0p {vdd} 8255.0p 0 9250.0p 0 9265.0p {vdd}
+ 9550.0p {vdd} 9565.0p 0 10650.0p 0 10665.0p {vdd} 10950.0p {vdd} 10965.0p 0 12140.0p 0
+ 12155.0p {vdd} 12440.0p {vdd} 12455.0p 0 13720.0p 0 13735.0p {vdd} 14020.0p {vdd} 14035.0p 0
+ 15390.0p 0 15405.0p {vdd} 15690.0p {vdd} 15705.0p 0 17150.0p 0 17165.0p {vdd} 17450.0p {vdd}
+ 17465.0p 0 19000.0p 0 19015.0p {vdd} 19300.0p {vdd} 19315.0p 0 20940.0p 0 20955.0p {vdd}
+ 21240.0p {vdd} 21255.0p 0 22970.0p 0 22985.0p {vdd} 23270.0p {vdd} 23285.0p 0 25090.0p 0
+ 25105.0p {vdd} 25390.0p {vdd} 25405.0p 0 27300.0p 0 27315.0p {vdd} 27600.0p {vdd} 27615.0p 0
+ 29600.0p 0 29615.0p {vdd} 29900.0p {vdd} 29915.0p 0 31990.0p 0 32005.0p {vdd} 32290.0p {vdd}
+ 32305.0p 0 34470.0p 0 34485.0p {vdd} 34770.0p {vdd} 34785.0p 0 37040.0p 0 37055.0p {vdd}
+ 37340.0p {vdd} 37355.0p 0 39700.0p 0 39715.0p {vdd} 40000.0p {vdd} 40015.0p 0 42450.0p 0
+ 42465.0p {vdd} 42750.0p {vdd} 42765.0p 0 45290.0p 0 45305.0p {vdd} 45590.0p {vdd} 45605.0p 0
+ 48220.0p 0 48235.0p {vdd} 48520.0p {vdd} 48535.0p 0 51240.0p 0 51255.0p {vdd} 51540.0p {vdd}
+ 51555.0p 0 54350.0p 0 54365.0p {vdd} 54650.0p {vdd} 54665.0p 0 57550.0p 0 57565.0p {vdd}
+ 57850.0p {vdd} 57865.0p 0 60840.0p 0 60855.0p {vdd})
Nenp en enin vdd vdd pmos_lvt l=20n nfin=1
Nenn en enin 0 0 nmos_lvt l=20n nfin=1

* set the code and mode levels
Vf0 f0 0 pwl( 0 0 800.0p 0 815.0p {vdd} 1390.0p {vdd} 1405.0p 0 2070.0p 0 2085.0p {vdd} 2840.0p {vdd} 2855.0p 0
+ 3700.0p 0 3715.0p {vdd} 4650.0p {vdd} 4665.0p 0 5690.0p 0 5705.0p {vdd} 6820.0p {vdd} 6835.0p 0
+ 8040.0p 0 8055.0p {vdd} 9350.0p {vdd} 9365.0p 0 10750.0p 0 10765.0p {vdd} 12240.0p {vdd} 12255.0p 0
+ 13820.0p 0 13835.0p {vdd} 15490.0p {vdd} 15505.0p 0 17250.0p 0 17265.0p {vdd} 19100.0p {vdd}
+ 19115.0p 0 21040.0p 0 21055.0p {vdd} 23070.0p {vdd} 23085.0p 0 25190.0p 0 25205.0p {vdd}
+ 27400.0p {vdd} 27415.0p 0 29700.0p 0 29715.0p {vdd} 32090.0p {vdd} 32105.0p 0 34570.0p 0
+ 34585.0p {vdd} 37140.0p {vdd} 37155.0p 0 39800.0p 0 39815.0p {vdd} 42550.0p {vdd} 42565.0p 0
+ 45390.0p 0 45405.0p {vdd} 48320.0p {vdd} 48335.0p 0 51340.0p 0 51355.0p {vdd} 54450.0p {vdd}
+ 54465.0p 0 57650.0p 0 57665.0p {vdd} 61440.0p {vdd} 61455.0p 0)
Vf1 f1 0 pwl( 0 0 1390.0p 0 1405.0p {vdd} 2840.0p {vdd} 2855.0p 0 4650.0p 0 4665.0p {vdd} 6820.0p {vdd} 6835.0p 0
+ 9350.0p 0 9365.0p {vdd} 12240.0p {vdd} 12255.0p 0 15490.0p 0 15505.0p {vdd} 19100.0p {vdd}
+ 19115.0p 0 23070.0p 0 23085.0p {vdd} 27400.0p {vdd} 27415.0p 0 32090.0p 0 32105.0p {vdd}
+ 37140.0p {vdd} 37155.0p 0 42550.0p 0 42565.0p {vdd} 48320.0p {vdd} 48335.0p 0 54450.0p 0
+ 54465.0p {vdd} 61440.0p {vdd} 61455.0p 0)
Vf2 f2 0 pwl( 0 0 2840.0p 0 2855.0p {vdd} 6820.0p {vdd} 6835.0p 0 12240.0p 0 12255.0p {vdd} 19100.0p {vdd}
+ 19115.0p 0 27400.0p 0 27415.0p {vdd} 37140.0p {vdd} 37155.0p 0 48320.0p 0 48335.0p {vdd}
+ 61440.0p {vdd} 61455.0p 0)
Vf3 f3 0 pwl( 0 0 6820.0p 0 6835.0p {vdd} 19100.0p {vdd} 19115.0p 0 37140.0p 0 37155.0p {vdd} 61440.0p {vdd}
+ 61455.0p 0)
Vf4 f4 0 pwl( 0 0 19100.0p 0 19115.0p {vdd})
Vbl32 bl32 0 0
Vcont cont 0 0

* place the gate
xgate dqs en cont f0 f1 f2 f3 f4 bl32 out run vddg 0 gate

* load out with the dcc input and run with two demux resets
Cout out 0 {0.15f*cspread*wires}
Nlop lo out vdd vdd pmos_lvt l=20n nfin=4
Nlon lo out 0 0 nmos_lvt l=20n nfin=4
Crun run 0 {0.15f*cspread*wires}
Nr1p r1 run vdd vdd pmos_lvt l=20n nfin=2
Nr1n r1 run 0 0 nmos_lvt l=20n nfin=2
Nr2p r2 run vdd vdd pmos_lvt l=20n nfin=2
Nr2n r2 run 0 0 nmos_lvt l=20n nfin=2

.control
set noaskquit
tran 1p 64540p
echo "gate: transient done, measuring"
let th = v(vdd)[0] / 2
let vsup = v(vdd)[0]
if time[length(time) - 1] < 64539p
  echo "error: run stopped early"
  quit 1
end

* find the edges of out
let n = length(time)
let last = n - 1
let prior = n - 2
let high = v(out) gt th
let now = high[1,$&last]
let before = high[0,$&prior]
let later = time[1,$&last]
let falls = (before - now) gt 0.5
let rises = (now - before) gt 0.5

* measure en to run over the code
let delay = vector(32)
let code = 0
while code < 32
  let edge = code + 1
  let dk = -1
  meas tran dk trig v(en) val=$&th rise=$&edge targ v(run) val=$&th rise=$&edge
  if dk < 0
    echo "error: no opening at code $&code"
    quit 1
  end
  let delay[code] = dk
  let code = code + 1
end
let step = delay[1,31] - delay[0,30]
let delay_ps = delay * 1e12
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
