demux d timing window
.include header.spice
.include cells.spice

* set the d edges 100 ps before the strobe edge, plus ddelay
.param ddelay=130p

* power each demux and the bench from its own supply
* Ramp them from zero and start with uic, because ngspice finds no operating point at ff.
Vdde vdde 0 pwl(0 0 100p {vdd})
Vddo vddo 0 pwl(0 0 100p {vdd})
Vddb vddb 0 pwl(0 0 100p {vdd})

* drive CK and CKB through kit inverters
Vcksrc cksrc 0 pwl(
+ 0.0000n {vdd} 0.7925n {vdd} 0.8075n 0 0.8758n 0
+ 0.8908n {vdd} 0.9592n {vdd} 0.9742n 0 1.0425n 0
+ 1.0575n {vdd} 1.1258n {vdd} 1.1408n 0 1.2092n 0
+ 1.2242n {vdd} 1.2925n {vdd} 1.3075n 0 1.3758n 0
+ 1.3908n {vdd} 1.4592n {vdd} 1.4742n 0 1.5425n 0
+ 1.5575n {vdd} 1.6258n {vdd} 1.6408n 0 1.7092n 0
+ 1.7242n {vdd} 1.7925n {vdd} 1.8075n 0 1.8758n 0
+ 1.8908n {vdd} 1.9592n {vdd} 1.9742n 0 2.0425n 0
+ 2.0575n {vdd} 2.1258n {vdd} 2.1408n 0 2.2092n 0
+ 2.2242n {vdd} 2.2925n {vdd} 2.3075n 0 2.3758n 0
+ 2.3908n {vdd} 2.4592n {vdd} 2.4742n 0 2.5425n 0
+ 2.5575n {vdd} 2.6258n {vdd} 2.6408n 0 2.7092n 0
+ 2.7242n {vdd} 2.7925n {vdd} 2.8075n 0 2.8758n 0
+ 2.8908n {vdd} 2.9592n {vdd} 2.9742n 0 3.0425n 0
+ 3.0575n {vdd} 3.1258n {vdd} 3.1408n 0 3.2092n 0
+ 3.2242n {vdd} 3.2925n {vdd} 3.3075n 0 3.3758n 0
+ 3.3908n {vdd} 3.4592n {vdd} 3.4742n 0 3.5425n 0
+ 3.5575n {vdd} 3.6258n {vdd} 3.6408n 0 3.7092n 0
+ 3.7242n {vdd} 3.7925n {vdd} 3.8075n 0 3.8758n 0
+ 3.8908n {vdd} 3.9592n {vdd} 3.9742n 0 4.0425n 0
+ 4.0575n {vdd} 4.1258n {vdd} 4.1408n 0 4.2092n 0
+ 4.2242n {vdd} 4.2925n {vdd} 4.3075n 0 4.3758n 0
+ 4.3908n {vdd} 4.4592n {vdd} 4.4742n 0 4.5425n 0
+ 4.5575n {vdd} 4.6258n {vdd} 4.6408n 0 4.7092n 0
+ 4.7242n {vdd}
+ )
Vckbsrc ckbsrc 0 pwl(
+ 0.0000n 0 0.7925n 0 0.8075n {vdd} 0.8758n {vdd}
+ 0.8908n 0 0.9592n 0 0.9742n {vdd} 1.0425n {vdd}
+ 1.0575n 0 1.1258n 0 1.1408n {vdd} 1.2092n {vdd}
+ 1.2242n 0 1.2925n 0 1.3075n {vdd} 1.3758n {vdd}
+ 1.3908n 0 1.4592n 0 1.4742n {vdd} 1.5425n {vdd}
+ 1.5575n 0 1.6258n 0 1.6408n {vdd} 1.7092n {vdd}
+ 1.7242n 0 1.7925n 0 1.8075n {vdd} 1.8758n {vdd}
+ 1.8908n 0 1.9592n 0 1.9742n {vdd} 2.0425n {vdd}
+ 2.0575n 0 2.1258n 0 2.1408n {vdd} 2.2092n {vdd}
+ 2.2242n 0 2.2925n 0 2.3075n {vdd} 2.3758n {vdd}
+ 2.3908n 0 2.4592n 0 2.4742n {vdd} 2.5425n {vdd}
+ 2.5575n 0 2.6258n 0 2.6408n {vdd} 2.7092n {vdd}
+ 2.7242n 0 2.7925n 0 2.8075n {vdd} 2.8758n {vdd}
+ 2.8908n 0 2.9592n 0 2.9742n {vdd} 3.0425n {vdd}
+ 3.0575n 0 3.1258n 0 3.1408n {vdd} 3.2092n {vdd}
+ 3.2242n 0 3.2925n 0 3.3075n {vdd} 3.3758n {vdd}
+ 3.3908n 0 3.4592n 0 3.4742n {vdd} 3.5425n {vdd}
+ 3.5575n 0 3.6258n 0 3.6408n {vdd} 3.7092n {vdd}
+ 3.7242n 0 3.7925n 0 3.8075n {vdd} 3.8758n {vdd}
+ 3.8908n 0 3.9592n 0 3.9742n {vdd} 4.0425n {vdd}
+ 4.0575n 0 4.1258n 0 4.1408n {vdd} 4.2092n {vdd}
+ 4.2242n 0 4.2925n 0 4.3075n {vdd} 4.3758n {vdd}
+ 4.3908n 0 4.4592n 0 4.4742n {vdd} 4.5425n {vdd}
+ 4.5575n 0 4.6258n 0 4.6408n {vdd} 4.7092n {vdd}
+ 4.7242n 0
+ )
Nckep cke cksrc vddb vddb pmos_lvt l=20n nfin=4
Ncken cke cksrc 0 0 nmos_lvt l=20n nfin=4
Nckop cko ckbsrc vddb vddb pmos_lvt l=20n nfin=4
Nckon cko ckbsrc 0 0 nmos_lvt l=20n nfin=4

* send PRBS7 as the even and odd sampler outputs
Vdeven dsrce 0 pwl(
+ 0.0000n {vdd} 1.6925n {vdd} 1.7075n 0 1.8592n 0
+ 1.8742n {vdd} 2.6925n {vdd} 2.7075n 0 3.0258n 0
+ 3.0408n {vdd} 3.6925n {vdd} 3.7075n 0 3.8592n 0
+ 3.8742n {vdd} 4.0258n {vdd} 4.0408n 0 4.1925n 0
+ 4.2075n {vdd}
+ ) td={ddelay}
Vdodd dsrco 0 pwl(
+ 0.0000n {vdd} 0.7758n {vdd} 0.7908n 0 0.9425n 0
+ 0.9575n {vdd} 1.1092n {vdd} 1.1242n 0 1.7758n 0
+ 1.7908n {vdd} 1.9425n {vdd} 1.9575n 0 2.2758n 0
+ 2.2908n {vdd} 2.7758n {vdd} 2.7908n 0 3.1092n 0
+ 3.1242n {vdd} 3.2758n {vdd} 3.2908n 0 3.4425n 0
+ 3.4575n {vdd} 3.7758n {vdd} 3.7908n 0 3.9425n 0
+ 3.9575n {vdd} 4.1092n {vdd} 4.1242n 0 4.6092n 0
+ 4.6242n {vdd}
+ ) td={ddelay}
Ndep de dsrce vddb vddb pmos_lvt l=20n nfin=2
Nden de dsrce 0 0 nmos_lvt l=20n nfin=2
Ndop do dsrco vddb vddb pmos_lvt l=20n nfin=2
Ndon do dsrco 0 0 nmos_lvt l=20n nfin=2

* raise and drop run slowly
Vrun runsrc 0 pwl(
+ 0.0000n {vdd} 0.4500n {vdd} 0.5500n 0 5.7500n 0
+ 5.8500n {vdd}
+ )
Nrunp run runsrc vddb vddb pmos_lvt l=20n nfin=1
Nrunn run runsrc 0 0 nmos_lvt l=20n nfin=1

* load the demux inputs with their wires
* The strobe wires also keep ngspice from stalling on the first CKB edge at ff.
Cwcke cke 0 {0.15f*cspread*wires}
Cwcko cko 0 {0.15f*cspread*wires}
Cwde de 0 {0.15f*cspread*wires}
Cwdo do 0 {0.15f*cspread*wires}
Cwrun run 0 {0.15f*cspread*wires}

* place the even and odd demux
xeven de cke run q0e q1e q2e q3e wclke vdde 0 demux
xodd do cko run q0o q1o q2o q3o wclko vddo 0 demux

* load every output with a 2-fin inverter
.subckt load in vdd
Np out in vdd vdd pmos_lvt l=20n nfin=2
Nn out in 0 0 nmos_lvt l=20n nfin=2
Cw out 0 {0.15f*cspread*wires}
.ends load
xl0e q0e vddb load
xl1e q1e vddb load
xl2e q2e vddb load
xl3e q3e vddb load
xlwe wclke vddb load
xl0o q0o vddb load
xl1o q1o vddb load
xl2o q2o vddb load
xl3o q3o vddb load
xlwo wclko vddb load

.control
set noaskquit
set window_early = none
set window_late = none
set found = 0
set failures = 0

* sweep the d change near both ends of its window
foreach ps 20 30 40 150 160 170 180
  let delay = $ps*1e-12
  let shift = $ps - 100
  alterparam ddelay=$&delay
  reset
  setplot const
  let tend = 0
  tran 1p 6.8000n 0 2p uic
  let tend = time[length(time)-1]
  if tend lt 6.8000n
    echo "Error: demux_window_tb stopped early at $&tend"
    quit
  end

  * count nibble errors in both demuxes
  linearize v(vdde) v(q0e) v(q1e) v(q2e) v(q3e) v(q0o) v(q1o) v(q2o) v(q3o)
  let half = v(vdde)[length(v(vdde))-1]/2
  compose treade values 1.8833n 2.5500n 3.2167n 3.8833n 4.5500n
  compose treado values 1.9667n 2.6333n 3.3000n 3.9667n 4.6333n
  compose xe0 values 0 0 0 1 0
  compose xe1 values 0 0 0 1 0
  compose xe2 values 0 1 0 0 1
  compose xe3 values 0 0 0 0 0
  compose xo0 values 1 1 1 1 0
  compose xo1 values 0 1 0 1 0
  compose xo2 values 1 0 0 0 1
  compose xo3 values 1 1 0 1 0
  * Good readings are counted up from zero, so a failed vector lookup shows as errors.
  let good = 0
  let k = 0
  while k lt length(treade)
    let idx = floor(treade[k]/1p + 0.5)
    let good = good + ((v(q0e)[idx] gt half) eq xe0[k]) + ((v(q1e)[idx] gt half) eq xe1[k])
    let good = good + ((v(q2e)[idx] gt half) eq xe2[k]) + ((v(q3e)[idx] gt half) eq xe3[k])
    let idx = floor(treado[k]/1p + 0.5)
    let good = good + ((v(q0o)[idx] gt half) eq xo0[k]) + ((v(q1o)[idx] gt half) eq xo1[k])
    let good = good + ((v(q2o)[idx] gt half) eq xo2[k]) + ((v(q3o)[idx] gt half) eq xo3[k])
    let k = k + 1
  end
  let errors = 4*length(treade) + 4*length(treado) - good
  echo "demux_window_tb: d $&shift ps from the strobe edge, $&errors errors"

  * widen the passing window
  if errors eq 0
    if $found eq 0
      set window_early = "$&shift"
      set found = 1
    end
    if $failures eq 0
      set window_late = "$&shift"
    end
  else
    if $found eq 1
      set failures = 1
    end
  end
end
echo "window_early_ps = $window_early"
echo "window_late_ps = $window_late"
.endc
.end
