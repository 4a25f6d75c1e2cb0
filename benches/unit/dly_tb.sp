dly unit testbench
.include header.spice
.include cells.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vdly vddl 0 {vdd}
Vss vss 0 0
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
Iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd vss bias

* strobe from a kit inverter pair, 15 ps edges
Vsrc src 0 pulse(0 {vdd} 100p 15p 15p 68.334p 166.667p)
Nd1n srcb src vss vss nmos_lvt l=20n nfin=4
Nd1p srcb src vdd vdd pmos_lvt l=20n nfin=4
Nd2n in srcb vss vss nmos_lvt l=20n nfin=4
Nd2p in srcb vdd vdd pmos_lvt l=20n nfin=4
Cw1 srcb vss {0.15f*cspread*wires}
Cw2 in vss {0.15f*cspread*wires}

* code pins, inverted PWL levels through kit inverters
* The sequence is (c, 0) and (c, 63) for taps 0 to 6, then all 64 blends of tap 7, 78 codes in all.
Vpc0 pc0 0 pwl(0.0p {vdd} 2475.0p {vdd} 2495.0p {0} 3808.3p {0} 3828.3p {vdd} 5141.7p {vdd} 5161.7p {0} 6475.0p {0} 6495.0p {vdd} 7808.3p {vdd} 7828.3p {0} 9141.7p {0} 9161.7p {vdd} 10475.0p {vdd} 10495.0p {0})
Nc0n c0 pc0 vss vss nmos_lvt l=20n nfin=1
Nc0p c0 pc0 vdd vdd pmos_lvt l=20n nfin=1
Vpc1 pc1 0 pwl(0.0p {vdd} 3808.3p {vdd} 3828.3p {0} 6475.0p {0} 6495.0p {vdd} 9141.7p {vdd} 9161.7p {0})
Nc1n c1 pc1 vss vss nmos_lvt l=20n nfin=1
Nc1p c1 pc1 vdd vdd pmos_lvt l=20n nfin=1
Vpc2 pc2 0 pwl(0.0p {vdd} 6475.0p {vdd} 6495.0p {0})
Nc2n c2 pc2 vss vss nmos_lvt l=20n nfin=1
Nc2p c2 pc2 vdd vdd pmos_lvt l=20n nfin=1
Vpf0 pf0 0 pwl(0.0p {vdd} 1808.3p {vdd} 1828.3p {0} 2475.0p {0} 2495.0p {vdd} 3141.7p {vdd} 3161.7p {0} 3808.3p {0} 3828.3p {vdd} 4475.0p {vdd} 4495.0p {0} 5141.7p {0} 5161.7p {vdd} 5808.3p {vdd} 5828.3p {0} 6475.0p {0} 6495.0p {vdd} 7141.7p {vdd} 7161.7p {0} 7808.3p {0} 7828.3p {vdd} 8475.0p {vdd} 8495.0p {0} 9141.7p {0} 9161.7p {vdd} 9808.4p {vdd} 9828.4p {0} 10475.0p {0} 10495.0p {vdd} 11141.7p {vdd} 11161.7p {0} 11808.4p {0} 11828.4p {vdd} 12475.0p {vdd} 12495.0p {0} 13141.7p {0} 13161.7p {vdd} 13808.4p {vdd} 13828.4p {0} 14475.0p {0} 14495.0p {vdd} 15141.7p {vdd} 15161.7p {0} 15808.4p {0} 15828.4p {vdd} 16475.0p {vdd} 16495.0p {0} 17141.7p {0} 17161.7p {vdd} 17808.4p {vdd} 17828.4p {0} 18475.0p {0} 18495.0p {vdd} 19141.7p {vdd} 19161.7p {0} 19808.4p {0} 19828.4p {vdd} 20475.0p {vdd} 20495.0p {0} 21141.7p {0} 21161.7p {vdd} 21808.4p {vdd} 21828.4p {0} 22475.0p {0} 22495.0p {vdd} 23141.7p {vdd} 23161.7p {0} 23808.4p {0} 23828.4p {vdd} 24475.0p {vdd} 24495.0p {0} 25141.7p {0} 25161.7p {vdd} 25808.4p {vdd} 25828.4p {0} 26475.1p {0} 26495.1p {vdd} 27141.7p {vdd} 27161.7p {0} 27808.4p {0} 27828.4p {vdd} 28475.1p {vdd} 28495.1p {0} 29141.7p {0} 29161.7p {vdd} 29808.4p {vdd} 29828.4p {0} 30475.1p {0} 30495.1p {vdd} 31141.7p {vdd} 31161.7p {0} 31808.4p {0} 31828.4p {vdd} 32475.1p {vdd} 32495.1p {0} 33141.7p {0} 33161.7p {vdd} 33808.4p {vdd} 33828.4p {0} 34475.1p {0} 34495.1p {vdd} 35141.7p {vdd} 35161.7p {0} 35808.4p {0} 35828.4p {vdd} 36475.1p {vdd} 36495.1p {0} 37141.7p {0} 37161.7p {vdd} 37808.4p {vdd} 37828.4p {0} 38475.1p {0} 38495.1p {vdd} 39141.7p {vdd} 39161.7p {0} 39808.4p {0} 39828.4p {vdd} 40475.1p {vdd} 40495.1p {0} 41141.7p {0} 41161.7p {vdd} 41808.4p {vdd} 41828.4p {0} 42475.1p {0} 42495.1p {vdd} 43141.8p {vdd} 43161.8p {0} 43808.4p {0} 43828.4p {vdd} 44475.1p {vdd} 44495.1p {0} 45141.8p {0} 45161.8p {vdd} 45808.4p {vdd} 45828.4p {0} 46475.1p {0} 46495.1p {vdd} 47141.8p {vdd} 47161.8p {0} 47808.4p {0} 47828.4p {vdd} 48475.1p {vdd} 48495.1p {0} 49141.8p {0} 49161.8p {vdd} 49808.4p {vdd} 49828.4p {0} 50475.1p {0} 50495.1p {vdd} 51141.8p {vdd} 51161.8p {0} 51808.4p {0} 51828.4p {vdd} 52475.1p {vdd} 52495.1p {0})
Nf0n f0 pf0 vss vss nmos_lvt l=20n nfin=1
Nf0p f0 pf0 vdd vdd pmos_lvt l=20n nfin=1
Vpf1 pf1 0 pwl(0.0p {vdd} 1808.3p {vdd} 1828.3p {0} 2475.0p {0} 2495.0p {vdd} 3141.7p {vdd} 3161.7p {0} 3808.3p {0} 3828.3p {vdd} 4475.0p {vdd} 4495.0p {0} 5141.7p {0} 5161.7p {vdd} 5808.3p {vdd} 5828.3p {0} 6475.0p {0} 6495.0p {vdd} 7141.7p {vdd} 7161.7p {0} 7808.3p {0} 7828.3p {vdd} 8475.0p {vdd} 8495.0p {0} 9141.7p {0} 9161.7p {vdd} 9808.4p {vdd} 9828.4p {0} 10475.0p {0} 10495.0p {vdd} 11808.4p {vdd} 11828.4p {0} 13141.7p {0} 13161.7p {vdd} 14475.0p {vdd} 14495.0p {0} 15808.4p {0} 15828.4p {vdd} 17141.7p {vdd} 17161.7p {0} 18475.0p {0} 18495.0p {vdd} 19808.4p {vdd} 19828.4p {0} 21141.7p {0} 21161.7p {vdd} 22475.0p {vdd} 22495.0p {0} 23808.4p {0} 23828.4p {vdd} 25141.7p {vdd} 25161.7p {0} 26475.1p {0} 26495.1p {vdd} 27808.4p {vdd} 27828.4p {0} 29141.7p {0} 29161.7p {vdd} 30475.1p {vdd} 30495.1p {0} 31808.4p {0} 31828.4p {vdd} 33141.7p {vdd} 33161.7p {0} 34475.1p {0} 34495.1p {vdd} 35808.4p {vdd} 35828.4p {0} 37141.7p {0} 37161.7p {vdd} 38475.1p {vdd} 38495.1p {0} 39808.4p {0} 39828.4p {vdd} 41141.7p {vdd} 41161.7p {0} 42475.1p {0} 42495.1p {vdd} 43808.4p {vdd} 43828.4p {0} 45141.8p {0} 45161.8p {vdd} 46475.1p {vdd} 46495.1p {0} 47808.4p {0} 47828.4p {vdd} 49141.8p {vdd} 49161.8p {0} 50475.1p {0} 50495.1p {vdd} 51808.4p {vdd} 51828.4p {0})
Nf1n f1 pf1 vss vss nmos_lvt l=20n nfin=1
Nf1p f1 pf1 vdd vdd pmos_lvt l=20n nfin=1
Vpf2 pf2 0 pwl(0.0p {vdd} 1808.3p {vdd} 1828.3p {0} 2475.0p {0} 2495.0p {vdd} 3141.7p {vdd} 3161.7p {0} 3808.3p {0} 3828.3p {vdd} 4475.0p {vdd} 4495.0p {0} 5141.7p {0} 5161.7p {vdd} 5808.3p {vdd} 5828.3p {0} 6475.0p {0} 6495.0p {vdd} 7141.7p {vdd} 7161.7p {0} 7808.3p {0} 7828.3p {vdd} 8475.0p {vdd} 8495.0p {0} 9141.7p {0} 9161.7p {vdd} 9808.4p {vdd} 9828.4p {0} 10475.0p {0} 10495.0p {vdd} 13141.7p {vdd} 13161.7p {0} 15808.4p {0} 15828.4p {vdd} 18475.0p {vdd} 18495.0p {0} 21141.7p {0} 21161.7p {vdd} 23808.4p {vdd} 23828.4p {0} 26475.1p {0} 26495.1p {vdd} 29141.7p {vdd} 29161.7p {0} 31808.4p {0} 31828.4p {vdd} 34475.1p {vdd} 34495.1p {0} 37141.7p {0} 37161.7p {vdd} 39808.4p {vdd} 39828.4p {0} 42475.1p {0} 42495.1p {vdd} 45141.8p {vdd} 45161.8p {0} 47808.4p {0} 47828.4p {vdd} 50475.1p {vdd} 50495.1p {0})
Nf2n f2 pf2 vss vss nmos_lvt l=20n nfin=1
Nf2p f2 pf2 vdd vdd pmos_lvt l=20n nfin=1
Vpf3 pf3 0 pwl(0.0p {vdd} 1808.3p {vdd} 1828.3p {0} 2475.0p {0} 2495.0p {vdd} 3141.7p {vdd} 3161.7p {0} 3808.3p {0} 3828.3p {vdd} 4475.0p {vdd} 4495.0p {0} 5141.7p {0} 5161.7p {vdd} 5808.3p {vdd} 5828.3p {0} 6475.0p {0} 6495.0p {vdd} 7141.7p {vdd} 7161.7p {0} 7808.3p {0} 7828.3p {vdd} 8475.0p {vdd} 8495.0p {0} 9141.7p {0} 9161.7p {vdd} 9808.4p {vdd} 9828.4p {0} 10475.0p {0} 10495.0p {vdd} 15808.4p {vdd} 15828.4p {0} 21141.7p {0} 21161.7p {vdd} 26475.1p {vdd} 26495.1p {0} 31808.4p {0} 31828.4p {vdd} 37141.7p {vdd} 37161.7p {0} 42475.1p {0} 42495.1p {vdd} 47808.4p {vdd} 47828.4p {0})
Nf3n f3 pf3 vss vss nmos_lvt l=20n nfin=1
Nf3p f3 pf3 vdd vdd pmos_lvt l=20n nfin=1
Vpf4 pf4 0 pwl(0.0p {vdd} 1808.3p {vdd} 1828.3p {0} 2475.0p {0} 2495.0p {vdd} 3141.7p {vdd} 3161.7p {0} 3808.3p {0} 3828.3p {vdd} 4475.0p {vdd} 4495.0p {0} 5141.7p {0} 5161.7p {vdd} 5808.3p {vdd} 5828.3p {0} 6475.0p {0} 6495.0p {vdd} 7141.7p {vdd} 7161.7p {0} 7808.3p {0} 7828.3p {vdd} 8475.0p {vdd} 8495.0p {0} 9141.7p {0} 9161.7p {vdd} 9808.4p {vdd} 9828.4p {0} 10475.0p {0} 10495.0p {vdd} 21141.7p {vdd} 21161.7p {0} 31808.4p {0} 31828.4p {vdd} 42475.1p {vdd} 42495.1p {0})
Nf4n f4 pf4 vss vss nmos_lvt l=20n nfin=1
Nf4p f4 pf4 vdd vdd pmos_lvt l=20n nfin=1
Vpf5 pf5 0 pwl(0.0p {vdd} 1808.3p {vdd} 1828.3p {0} 2475.0p {0} 2495.0p {vdd} 3141.7p {vdd} 3161.7p {0} 3808.3p {0} 3828.3p {vdd} 4475.0p {vdd} 4495.0p {0} 5141.7p {0} 5161.7p {vdd} 5808.3p {vdd} 5828.3p {0} 6475.0p {0} 6495.0p {vdd} 7141.7p {vdd} 7161.7p {0} 7808.3p {0} 7828.3p {vdd} 8475.0p {vdd} 8495.0p {0} 9141.7p {0} 9161.7p {vdd} 9808.4p {vdd} 9828.4p {0} 10475.0p {0} 10495.0p {vdd} 31808.4p {vdd} 31828.4p {0})
Nf5n f5 pf5 vss vss nmos_lvt l=20n nfin=1
Nf5p f5 pf5 vdd vdd pmos_lvt l=20n nfin=1

* block and its load, the dist input inverter
xdly in out c0 c1 c2 f0 f1 f2 f3 f4 f5 nbias pbias vddl vss dly
Cw3 out vss {0.15f*cspread*wires}
Nldn dist out vss vss nmos_lvt l=20n nfin=8
Nldp dist out vdd vdd pmos_lvt l=20n nfin=8
Cw4 dist vss {4f*cspread*wires}

.tran 1p 53192p 0 2p

.control
echo "dly_tb: transient of 78 codes to 53.2 ns"
run

* check the stop time
let tend = time[length(time)-1]
if tend < 5.319077e-08
  echo "dly_tb: ERROR transient stopped early"
  quit 1
end

* absolute delay of the first edge at code 0
let vh = v(vdd)[0]/2
let tp = 1.666670e-10
let half = tp/2
meas tran tin1 when v(in)=$&vh rise=1
meas tran tout1 when v(out)=$&vh rise=1 td=$&tin1
let prev = tout1 - tin1

* delay and duty of the second rising input edge after each code change
let nwin = 78
let dr = vector(nwin)
let df = vector(nwin)
let settle = vector(nwin)
let dutyin = vector(nwin)
let dutyout = vector(nwin)
let j = 0
while j < nwin
  let tm = 1.433336e-09 + j*4*tp
  let tq = tm - tp
  meas tran tin when v(in)=$&vh rise=1 td=$&tm
  meas tran tinf when v(in)=$&vh fall=1 td=$&tin
  let tw = tin + prev - half
  meas tran tout when v(out)=$&vh rise=1 td=$&tw
  meas tran toutf when v(out)=$&vh fall=1 td=$&tout
  meas tran tinq when v(in)=$&vh rise=1 td=$&tq
  let tw = tinq + prev - half
  meas tran toutq when v(out)=$&vh rise=1 td=$&tw
  let d = tout - tin
  while d < prev - half
    let d = d + tp
  end
  while d > prev + half
    let d = d - tp
  end
  let dq = toutq - tinq
  while dq < d - half
    let dq = dq + tp
  end
  while dq > d + half
    let dq = dq - tp
  end
  let e = toutf - tinf
  while e < d - half
    let e = e + tp
  end
  while e > d + half
    let e = e - tp
  end
  let dr[j] = d
  let df[j] = e
  let settle[j] = abs(d - dq)
  let dutyin[j] = (tinf - tin)/tp
  let dutyout[j] = (toutf - tout)/tp
  let prev = d
  let j = j + 1
end

* steps between adjacent codes
let npairs = 70
let lo = vector(npairs)
let lo[0] = 1
let lo[1] = 3
let lo[2] = 5
let lo[3] = 7
let lo[4] = 9
let lo[5] = 11
let lo[6] = 13
let lo[7] = 14
let lo[8] = 15
let lo[9] = 16
let lo[10] = 17
let lo[11] = 18
let lo[12] = 19
let lo[13] = 20
let lo[14] = 21
let lo[15] = 22
let lo[16] = 23
let lo[17] = 24
let lo[18] = 25
let lo[19] = 26
let lo[20] = 27
let lo[21] = 28
let lo[22] = 29
let lo[23] = 30
let lo[24] = 31
let lo[25] = 32
let lo[26] = 33
let lo[27] = 34
let lo[28] = 35
let lo[29] = 36
let lo[30] = 37
let lo[31] = 38
let lo[32] = 39
let lo[33] = 40
let lo[34] = 41
let lo[35] = 42
let lo[36] = 43
let lo[37] = 44
let lo[38] = 45
let lo[39] = 46
let lo[40] = 47
let lo[41] = 48
let lo[42] = 49
let lo[43] = 50
let lo[44] = 51
let lo[45] = 52
let lo[46] = 53
let lo[47] = 54
let lo[48] = 55
let lo[49] = 56
let lo[50] = 57
let lo[51] = 58
let lo[52] = 59
let lo[53] = 60
let lo[54] = 61
let lo[55] = 62
let lo[56] = 63
let lo[57] = 64
let lo[58] = 65
let lo[59] = 66
let lo[60] = 67
let lo[61] = 68
let lo[62] = 69
let lo[63] = 70
let lo[64] = 71
let lo[65] = 72
let lo[66] = 73
let lo[67] = 74
let lo[68] = 75
let lo[69] = 76
let step = vector(npairs)
let fstep = vector(npairs)
let k = 0
let dly_nonmonotonic = 0
let dly_fall_nonmonotonic = 0
while k < npairs
  let step[k] = dr[lo[k]+1] - dr[lo[k]]
  let fstep[k] = df[lo[k]+1] - df[lo[k]]
  if step[k] <= 0
    let dly_nonmonotonic = dly_nonmonotonic + 1
  end
  if fstep[k] <= 0
    let dly_fall_nonmonotonic = dly_fall_nonmonotonic + 1
  end
  let k = k + 1
end

* figures
let dly_min_ps = dr[0]*1e12
let dly_range_ps = (dr[nwin-1] - dr[0])*1e12
let dly_step_max_ps = vecmax(step)*1e12
let dly_step_min_ps = vecmin(step)*1e12
let dly_settle_max_ps = vecmax(settle)*1e12
let dly_fall_range_ps = (df[nwin-1] - df[0])*1e12
let dly_fall_step_max_ps = vecmax(fstep)*1e12
let dly_fall_step_min_ps = vecmin(fstep)*1e12
let dly_duty_in_pct = mean(dutyin)*100
let dly_duty_out_max_pct = vecmax(dutyout)*100
let dly_duty_out_min_pct = vecmin(dutyout)*100
let dly_duty_shift_max_pct = vecmax(dutyout - dutyin)*100
let dly_duty_shift_min_pct = vecmin(dutyout - dutyin)*100
let dly_boundary0_ps = (dr[2] - dr[1])*1e12
let dly_boundary1_ps = (dr[4] - dr[3])*1e12
let dly_boundary2_ps = (dr[6] - dr[5])*1e12
let dly_boundary3_ps = (dr[8] - dr[7])*1e12
let dly_boundary4_ps = (dr[10] - dr[9])*1e12
let dly_boundary5_ps = (dr[12] - dr[11])*1e12
let dly_boundary6_ps = (dr[14] - dr[13])*1e12
let dly_tap0_ps = (dr[2] - dr[0])*1e12
let dly_tap1_ps = (dr[4] - dr[2])*1e12
let dly_tap2_ps = (dr[6] - dr[4])*1e12
let dly_tap3_ps = (dr[8] - dr[6])*1e12
let dly_tap4_ps = (dr[10] - dr[8])*1e12
let dly_tap5_ps = (dr[12] - dr[10])*1e12
let dly_tap6_ps = (dr[14] - dr[12])*1e12
let dly_blend_mean_step_ps = (dr[77] - dr[14])*1e12/63
print dly_min_ps dly_range_ps dly_step_max_ps dly_step_min_ps dly_nonmonotonic dly_settle_max_ps
print dly_fall_range_ps dly_fall_step_max_ps dly_fall_step_min_ps dly_fall_nonmonotonic
print dly_boundary0_ps dly_boundary1_ps dly_boundary2_ps dly_boundary3_ps dly_boundary4_ps dly_boundary5_ps dly_boundary6_ps
print dly_tap0_ps dly_tap1_ps dly_tap2_ps dly_tap3_ps dly_tap4_ps dly_tap5_ps dly_tap6_ps dly_blend_mean_step_ps
print dly_duty_in_pct dly_duty_out_min_pct dly_duty_out_max_pct dly_duty_shift_min_pct dly_duty_shift_max_pct

* supply current of the block at code 0
meas tran idly avg i(Vdly) from=4.750008e-10 to=9.750017e-10
let dly_power_uw = -idly*v(vdd)[0]*1e6
print dly_power_uw

* blend table, tap 7
let blend_ps = dr*1e12
print blend_ps[14] blend_ps[77]
let settle_ps = settle*1e12
let fall_ps = df*1e12
let duty_out_pct = dutyout*100
print blend_ps fall_ps settle_ps duty_out_pct
rusage totcputime
.endc
.end
