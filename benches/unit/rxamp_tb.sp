rxamp unit testbench
.include header.spice
.include cells.spice

* source high level that puts about 0.39 V on the terminated pad at tt
.param vhil=0.78
.csparam vhil={vhil}
.csparam vddc={vdd}

* supplies and bias
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vdds vdds 0 {vdd}
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
Iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd 0 bias

* long mode, terminated pad
Vdcl dcl 0 dc 0 ac 1
Vpatl srcl dcl pwl(
+ 0.00p {vhil*0.0} 525.83p {vhil*0} 540.83p {vhil*1} 609.16p {vhil*1} 624.16p {vhil*0} 942.50p {vhil*0} 957.50p
+ {vhil*1} 1359.16p {vhil*1} 1374.16p {vhil*0} 1442.49p {vhil*0} 1457.49p {vhil*1} 1525.83p {vhil*1} 1540.83p
+ {vhil*0} 1609.16p {vhil*0} 1624.16p {vhil*1} 1775.83p {vhil*1} 1790.83p {vhil*0} 1942.49p {vhil*0} 1957.49p
+ {vhil*1} 2025.83p {vhil*1} 2040.83p {vhil*0} 2275.83p {vhil*0} 2290.83p {vhil*1} 2359.16p {vhil*1} 2374.16p
+ {vhil*0} 2442.49p {vhil*0} 2457.49p {vhil*1} 2525.82p {vhil*1} 2540.82p {vhil*0} 2609.16p {vhil*0} 2624.16p
+ {vhil*1} 2692.49p {vhil*1} 2707.49p {vhil*0} 2775.82p {vhil*0} 2790.82p {vhil*1} 2859.16p {vhil*1} 2874.16p
+ {vhil*0} 2942.49p {vhil*0} 2957.49p {vhil*1} 3025.82p {vhil*1} 3040.82p {vhil*0} 3109.16p {vhil*0} 3124.15p
+ {vhil*1} 3192.49p {vhil*1} 3207.49p {vhil*0} 3275.82p {vhil*0} 3290.82p {vhil*1} 3359.15p {vhil*1} 3374.15p
+ {vhil*0} 3442.49p {vhil*0} 3457.49p {vhil*1} 3525.82p {vhil*1} 3540.82p {vhil*0} 3609.15p {vhil*0} 3624.15p
+ {vhil*1} 3692.49p {vhil*1} 3707.49p {vhil*0} 3775.82p {vhil*0} 3790.82p {vhil*1} 3859.15p {vhil*1} 3874.15p
+ {vhil*0} 3942.48p {vhil*0} 3957.49p {vhil*1} 4025.82p {vhil*1} 4040.82p {vhil*0} 4109.15p {vhil*0} 4124.15p
+ {vhil*1} 4192.48p {vhil*1} 4207.48p {vhil*0} 4275.82p {vhil*0} 4290.82p {vhil*1} 4359.15p {vhil*1} 4374.15p
+ {vhil*0} 4442.48p {vhil*0} 4457.48p {vhil*1} 4525.82p {vhil*1} 4540.82p {vhil*0} )
Rsl srcl padl 50
xpadl padl vdd 0 pad
Venl enl 0 {vdd}
xterml padl enl 0 term
Vrefl vrefl 0 0.195
Vcall call 0 pwl(0 0 2299.99p 0 2319.99p {vdd})
xdutl padl vrefl call outpl outnl nbias vddl 0 rxamp

* short mode, unterminated pad
Vdcs dcs 0 dc 0 ac 1
Vpats srcs dcs pwl(
+ 0.00p {vdd*0.0} 525.83p {vdd*0} 540.83p {vdd*1} 609.16p {vdd*1} 624.16p {vdd*0} 942.50p {vdd*0} 957.50p
+ {vdd*1} 1359.16p {vdd*1} 1374.16p {vdd*0} 1442.49p {vdd*0} 1457.49p {vdd*1} 1525.83p {vdd*1} 1540.83p {vdd*0}
+ 1609.16p {vdd*0} 1624.16p {vdd*1} 1775.83p {vdd*1} 1790.83p {vdd*0} 1942.49p {vdd*0} 1957.49p {vdd*1}
+ 2025.83p {vdd*1} 2040.83p {vdd*0} 2275.83p {vdd*0} 2290.83p {vdd*1} 2359.16p {vdd*1} 2374.16p {vdd*0}
+ 2442.49p {vdd*0} 2457.49p {vdd*1} 2525.82p {vdd*1} 2540.82p {vdd*0} 2609.16p {vdd*0} 2624.16p {vdd*1}
+ 2692.49p {vdd*1} 2707.49p {vdd*0} 2775.82p {vdd*0} 2790.82p {vdd*1} 2859.16p {vdd*1} 2874.16p {vdd*0}
+ 2942.49p {vdd*0} 2957.49p {vdd*1} 3025.82p {vdd*1} 3040.82p {vdd*0} 3109.16p {vdd*0} 3124.15p {vdd*1}
+ 3192.49p {vdd*1} 3207.49p {vdd*0} 3275.82p {vdd*0} 3290.82p {vdd*1} 3359.15p {vdd*1} 3374.15p {vdd*0}
+ 3442.49p {vdd*0} 3457.49p {vdd*1} 3525.82p {vdd*1} 3540.82p {vdd*0} 3609.15p {vdd*0} 3624.15p {vdd*1}
+ 3692.49p {vdd*1} 3707.49p {vdd*0} 3775.82p {vdd*0} 3790.82p {vdd*1} 3859.15p {vdd*1} 3874.15p {vdd*0}
+ 3942.48p {vdd*0} 3957.49p {vdd*1} 4025.82p {vdd*1} 4040.82p {vdd*0} 4109.15p {vdd*0} 4124.15p {vdd*1}
+ 4192.48p {vdd*1} 4207.48p {vdd*0} 4275.82p {vdd*0} 4290.82p {vdd*1} 4359.15p {vdd*1} 4374.15p {vdd*0}
+ 4442.48p {vdd*0} 4457.48p {vdd*1} 4525.82p {vdd*1} 4540.82p {vdd*0} )
Rss srcs pads 50
xpads pads vdd 0 pad
Vrefs vrefs 0 {vdd/2}
Vcals cals 0 pwl(0 0 2299.99p 0 2319.99p {vdd})
xduts pads vrefs cals outps outns nbias vdds 0 rxamp

* two sampler inputs on each output
* Each sampler input is its 16-fin pair gate and the passive network behind it: the 25k sense
* resistors to cms, the trim bias of tp and tn with their 16-fin trim gates, and the ladders at code 32
* (0.5 vdd behind 20k). The sampler subcircuit itself finds no operating point at -40 C while held in
* reset, so its input network is copied here and must follow ip/sampler.sp.
.subckt sampler_input inp inn vdd
Ngp 0 inp 0 0 nmos_lvt l=20n nfin=16
Ngn 0 inn 0 0 nmos_lvt l=20n nfin=16
Ntp 0 tp 0 0 nmos_lvt l=20n nfin=16
Ntn 0 tn 0 0 nmos_lvt l=20n nfin=16
Rsnp inp cms {25k*rspread}
Rsnn inn cms {25k*rspread}
Ccm cms 0 {20f*cspread}
Rbtp tp cms {3.4k*rspread}
Rbtn tn cms {3.4k*rspread}
Rutp vdd tp {73.5k*rspread}
Rutn vdd tn {73.5k*rspread}
Ctp tp 0 {5f*cspread}
Ctn tn 0 {5f*cspread}
Rldp tp ladder {20k*rspread}
Rldn tn ladder {20k*rspread}
Vladder ladder 0 {vdd/2}
.ends
Vddld vddld 0 {vdd}
xlle outpl outnl vddld sampler_input
xllo outpl outnl vddld sampler_input
xlse outps outns vddld sampler_input
xlso outps outns vddld sampler_input
Cwpl outpl 0 {0.15f*cspread*wires}
Cwnl outnl 0 {0.15f*cspread*wires}
Cwps outps 0 {0.15f*cspread*wires}
Cwns outns 0 {0.15f*cspread*wires}

.control
set ui = 8.333300e-11
set t0 = 2.000000e-10

* find the long-mode pad levels and put vref at their middle
echo "rxamp_tb: pad levels"
alter vdcl dc = vhil
op
let long_pad_hi = v(padl)
let vmid = v(padl)/2
set long_vref_mid = "$&vmid"
print long_pad_hi

* bias each instance at its vref, the long one exactly at its pad level
let half = vhil/2
alter vdcl dc = half
let half = vddc/2
alter vdcs dc = half
op
let vbal = v(padl)
alter vrefl dc = vbal
op
let long_outcm = (v(outpl)+v(outnl))/2
let short_outcm = (v(outps)+v(outns))/2
let long_idd_ma = -i(vddl)*1000
let short_idd_ma = -i(vdds)*1000
let bias_idd_ma = -i(vdd)*1000
let long_power_mw = (long_idd_ma + bias_idd_ma)*vddc
print long_outcm short_outcm long_idd_ma short_idd_ma bias_idd_ma long_power_mw

* measure gain and bandwidth in both modes
echo "rxamp_tb: ac"
ac dec 40 100meg 100g
let gl = abs((v(outpl)-v(outnl))/(v(padl)-v(vrefl)))
let gs = abs((v(outps)-v(outns))/(v(pads)-v(vrefs)))
meas ac long_gain find gl at=100meg
meas ac short_gain find gs at=100meg
let gl3 = long_gain/sqrt(2)
let gs3 = short_gain/sqrt(2)
meas ac long_bw when gl=gl3 fall=1
meas ac short_bw when gs=gs3 fall=1
let long_bw_ghz = long_bw/1e9
let short_bw_ghz = short_bw/1e9
print long_gain long_bw_ghz short_gain short_bw_ghz

* sweep the input common mode on the unterminated pad
echo "rxamp_tb: common-mode sweep"
set gainlo = 1e6
set bwlo = 1e15
set cmlo = 1e6
set cmhi = 0
foreach cm 0.15 0.20 0.25 0.30 0.35 0.40
  alter vdcs dc = $cm
  alter vrefs dc = $cm
  op
  let ocm = (v(outps)+v(outns))/2
  set outcm = "$&ocm"
  ac dec 40 100meg 100g
  let gs = abs((v(outps)-v(outns))/(v(pads)-v(vrefs)))
  meas ac g0 find gs at=100meg
  let gs3 = g0/sqrt(2)
  meas ac f3 when gs=gs3 fall=1
  echo "rxamp_tb: cm $cm gain $&g0 bandwidth $&f3 output cm $outcm"
  if g0 < $gainlo
    set gainlo = "$&g0"
  end
  if f3 < $bwlo
    set bwlo = "$&f3"
  end
  if $outcm < $cmlo
    set cmlo = "$outcm"
  end
  if $outcm > $cmhi
    set cmhi = "$outcm"
  end
end
let cm_gain_min = $gainlo
let cm_bw_min_ghz = $bwlo/1e9
let cm_outcm_min = $cmlo
let cm_outcm_max = $cmhi
print cm_gain_min cm_bw_min_ghz cm_outcm_min cm_outcm_max

* estimate the offset sigma from each device's threshold sensitivity
* Each listed device gets 1 mV of delvtrand in turn, and its share is weighted by 15 mV/sqrt(nfin).
echo "rxamp_tb: offset sensitivity"
set devices = ( ninpp ninpr nfda nfma nfdb nfmb ninnp ninnr nlup nlun )
set fins = ( $&@n.xduts.ninpp[nfin] $&@n.xduts.ninpr[nfin] $&@n.xduts.nfda[nfin] $&@n.xduts.nfma[nfin] $&@n.xduts.nfdb[nfin] $&@n.xduts.nfmb[nfin] $&@n.xduts.ninnp[nfin] $&@n.xduts.ninnr[nfin] $&@n.xduts.nlup[nfin] $&@n.xduts.nlun[nfin] )
set offmax = 0
foreach cm 0.15 0.20 0.35 0.40
  alter vdcs dc = $cm
  alter vrefs dc = $cm
  op
  let vo = v(outps)-v(outns)
  set base = "$&vo"
  let vin = $cm + 1m
  alter vdcs dc = vin
  op
  let gdc = (v(outps)-v(outns) - $base)/1m
  set gain = "$&gdc"
  alter vdcs dc = $cm
  set sum = 0
  set k = 1
  foreach d $devices
    alter n.xduts.$d delvtrand = 1m
    op
    let share = (v(outps)-v(outns) - $base)/1m/$gain*15/sqrt($fins[$k])
    let acc = $sum + share*share
    set sum = "$&acc"
    alter n.xduts.$d delvtrand = 0
    let kn = $k + 1
    set k = "$&kn"
  end
  let sigma = sqrt($sum)
  echo "rxamp_tb: cm $cm offset sigma $&sigma mV"
  if sigma > $offmax
    set offmax = "$&sigma"
  end
end
let offset_sigma_mv = $offmax
print offset_sigma_mv

* run the 12 Gb/s pattern, then assert cal
echo "rxamp_tb: transient"
alter vdcl dc = 0
alter vdcs dc = 0
alter vrefl dc = $long_vref_mid
let half = vddc/2
alter vrefs dc = half
tran 0.5p 4666.6p 0 1p
let tran_end_ps = time[length(time)-1]*1e12
print tran_end_ps
if tran_end_ps < 4666.5
  echo "Error: transient stopped at $&tran_end_ps ps"
end
let vdl = v(outpl)-v(outnl)
let vds = v(outps)-v(outns)

* measure the delay from the pad crossing vref to the output crossing zero
meas tran tpl when v(padl)=v(vrefl) rise=1
meas tran tol when vdl=0 rise=1
meas tran tps when v(pads)=v(vrefs) rise=1
meas tran tos when vds=0 rise=1
let long_delay_ps = (tol-tpl)*1e12
let short_delay_ps = (tos-tps)*1e12

* take the worst bit, sampled one delay after each bit centre
let long_bit_min_mv = 1e6
let short_bit_min_mv = 1e6
let k = 0
foreach b 0 0 0 0 1 0 0 0 0 1 1 1 1 1 0 1 0 1 1 0 0 1 0 0
  let ts = $t0 + (k+0.5)*$ui + tol - tpl
  let tss = $t0 + (k+0.5)*$ui + tos - tps
  meas tran vbitl find vdl at=$&ts
  meas tran vbits find vds at=$&tss
  let sgn = 2*$b - 1
  let el = sgn*vbitl*1000
  let es = sgn*vbits*1000
  if el < long_bit_min_mv
    let long_bit_min_mv = el
  end
  if es < short_bit_min_mv
    let short_bit_min_mv = es
  end
  let k = k + 1
end

* record the single-ended output levels the samplers see
meas tran lomin min v(outpl) from=$t0 to=2.299992e-09
meas tran lomax max v(outpl) from=$t0 to=2.299992e-09
meas tran somin min v(outps) from=$t0 to=2.299992e-09
meas tran somax max v(outps) from=$t0 to=2.299992e-09
let long_out_min = lomin
let long_out_max = lomax
let short_out_min = somin
let short_out_max = somax
print long_out_min long_out_max short_out_min short_out_max

* measure the residual output swing with cal asserted while the pad keeps toggling
meas tran cpl pp vdl from=2.599992e-09 to=4.646649e-09
meas tran cps pp vds from=2.599992e-09 to=4.646649e-09
let long_cal_pp_mv = cpl*1000
let short_cal_pp_mv = cps*1000
print long_delay_ps short_delay_ps long_bit_min_mv short_bit_min_mv long_cal_pp_mv short_cal_pp_mv

* measure the common-mode movement after cal rises, with the pad still toggling
let vcl = (v(outpl)+v(outnl))/2
let vcs = (v(outps)+v(outns))/2
meas tran ccl pp vcl from=2.599992e-09 to=4.646649e-09
meas tran ccs pp vcs from=2.599992e-09 to=4.646649e-09
let long_cal_cm_pp_mv = ccl*1000
let short_cal_cm_pp_mv = ccs*1000
print long_cal_cm_pp_mv short_cal_cm_pp_mv
echo "rxamp_tb: done"
.endc
.end
