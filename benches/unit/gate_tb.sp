* gate unit testbench
.include header.spice
.include cells.spice

* The code and control sources carry only pA of gate leakage, and at the default abstol
* ngspice stops on a convergence failure at their branch currents.
.option abstol=1e-10

* power the gate from its own rail to measure its current
Vdd vdd 0 {vdd}
Vddg vddg 0 {vdd}

* bias from its own block on the bench reference
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
Iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd 0 bias

* strobe timing
* Three reads at code 16, each with en raised on the 1333.33 ps controller grid:
*   A  BL16, one burst, first rising edge of the toggling preamble at 2807 ps
*   B  BL16, three seamless bursts with cont, first rising edge at 9473.67 ps
*   C  BL32, one burst, first rising edge at 18807 ps
* Each read has 4 T of static preamble, 4 + BL/2 + 4 toggling periods, 2 T of static low and then
* high impedance, in which dqs chatters and then sits high.
.param tper=166.667p
.param ta=2807p tb={ta+40*tper} tc={ta+96*tper}

* toggle at 6 GHz, 50 % duty
Vclk clk 0 pulse(0 {vdd} {ta-7.5p} 15p 15p {tper/2-15p} {tper})

* toggling windows, opened and closed in the low phase
Vtog tog 0 pwl(0 0
+ {ta-tper/4-5p} 0 {ta-tper/4+5p} 1 {ta+16*tper-tper/4-5p} 1 {ta+16*tper-tper/4+5p} 0
+ {tb-tper/4-5p} 0 {tb-tper/4+5p} 1 {tb+32*tper-tper/4-5p} 1 {tb+32*tper-tper/4+5p} 0
+ {tc-tper/4-5p} 0 {tc-tper/4+5p} 1 {tc+24*tper-tper/4-5p} 1 {tc+24*tper-tper/4+5p} 0)

* idle high with chatter, low through the static preamble and the static low
* After each read the strobe chatters with pulses of 25 ps to 60 ps, which the gate must not pass.
Vidle idle 0 pwl(0 1
+ {ta-4*tper-7.5p} 1 {ta-4*tper+7.5p} 0
+ {ta+17.5*tper-7.5p} 0 {ta+17.5*tper+7.5p} 1 {ta+17.5*tper+30p} 1 {ta+17.5*tper+45p} 0
+ {ta+17.5*tper+85p} 0 {ta+17.5*tper+100p} 1 {ta+17.5*tper+125p} 1 {ta+17.5*tper+140p} 0
+ {ta+17.5*tper+200p} 0 {ta+17.5*tper+215p} 1
+ {tb-4*tper-7.5p} 1 {tb-4*tper+7.5p} 0
+ {tb+33.5*tper-7.5p} 0 {tb+33.5*tper+7.5p} 1 {tb+33.5*tper+30p} 1 {tb+33.5*tper+45p} 0
+ {tb+33.5*tper+85p} 0 {tb+33.5*tper+100p} 1 {tb+33.5*tper+125p} 1 {tb+33.5*tper+140p} 0
+ {tb+33.5*tper+200p} 0 {tb+33.5*tper+215p} 1
+ {tc-4*tper-7.5p} 1 {tc-4*tper+7.5p} 0
+ {tc+25.5*tper-7.5p} 0 {tc+25.5*tper+7.5p} 1 {tc+25.5*tper+30p} 1 {tc+25.5*tper+45p} 0
+ {tc+25.5*tper+85p} 0 {tc+25.5*tper+100p} 1 {tc+25.5*tper+125p} 1 {tc+25.5*tper+140p} 0
+ {tc+25.5*tper+200p} 0 {tc+25.5*tper+215p} 1)

* drive dqs through a 4-fin inverter, like the rxdqs output
Bdrv drvin 0 v = {vdd} - v(tog) * v(clk) - v(idle) * {vdd}
Ndqsp dqs drvin vdd vdd pmos_lvt l=20n nfin=4
Ndqsn dqs drvin 0 0 nmos_lvt l=20n nfin=4
Cdqs dqs 0 {0.15f*cspread*wires}

* controller levels through 1-fin inverters, edges on the grid
* en: up at 1, 6 and 13 grid periods, down at 5, 12 and 18
* cont: up with en for read B, down at 9 periods, inside the second burst
* bl32: up at 12 periods for read C
Venin enin 0 pwl(0 {vdd} 1333.3p {vdd} 1348.3p 0 6666.7p 0 6681.7p {vdd} 8000p {vdd} 8015p 0
+ 16000p 0 16015p {vdd} 17333.3p {vdd} 17348.3p 0 24000p 0 24015p {vdd})
Vcontin contin 0 pwl(0 {vdd} 8000p {vdd} 8015p 0 12000p 0 12015p {vdd})
Vbl32in bl32in 0 pwl(0 {vdd} 16000p {vdd} 16015p 0)
Nenp en enin vdd vdd pmos_lvt l=20n nfin=1
Nenn en enin 0 0 nmos_lvt l=20n nfin=1
Ncontp cont contin vdd vdd pmos_lvt l=20n nfin=1
Ncontn cont contin 0 0 nmos_lvt l=20n nfin=1
Nblp bl32 bl32in vdd vdd pmos_lvt l=20n nfin=1
Nbln bl32 bl32in 0 0 nmos_lvt l=20n nfin=1
Cen en 0 {0.15f*cspread*wires}
Ccont cont 0 {0.15f*cspread*wires}
Cbl32 bl32 0 {0.15f*cspread*wires}

* code 16
Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 0
Vf4 f4 0 {vdd}

* place the gate
xgate dqs en cont f0 f1 f2 f3 f4 bl32 out run nbias vddg 0 gate

* load out with the 2-fin dcc input inverter
Cout out 0 {0.15f*cspread*wires}
Nlop lo out vdd vdd pmos_lvt l=20n nfin=2
Nlon lo out 0 0 nmos_lvt l=20n nfin=2

* load run with the run inputs of two demuxes and two samplers
* Each demux takes run on 15 PMOS and 3 NMOS fins, and each sampler on 2 PMOS and 4 NMOS fins.
Crun run 0 {0.15f*cspread*wires}
Nr1p r1 run vdd vdd pmos_lvt l=20n nfin=17
Nr1n r1 run 0 0 nmos_lvt l=20n nfin=7
Nr2p r2 run vdd vdd pmos_lvt l=20n nfin=17
Nr2n r2 run 0 0 nmos_lvt l=20n nfin=7

.control
set noaskquit

* find the operating point with en low, from ngspice's own guess
op
let vsup = v(vdd)
let th = vsup / 2
let op_out_mv = v(out) * 1e3
let op_run_mv = v(run) * 1e3
let op_window_mv = v(xgate.window) * 1e3
let op_armed_mv = v(xgate.armed) * 1e3
let op_q4_mv = v(xgate.q4) * 1e3
let op_q3_mv = v(xgate.q3) * 1e3
let op_q0_mv = v(xgate.q0) * 1e3
let op_idd_na = -i(vddg) * 1e9
echo "gate_op_out_mv = $&op_out_mv"
echo "gate_op_run_mv = $&op_run_mv"
echo "gate_op_window_mv = $&op_window_mv"
echo "gate_op_armed_mv = $&op_armed_mv"
echo "gate_op_q4_mv = $&op_q4_mv"
echo "gate_op_q3_mv = $&op_q3_mv"
echo "gate_op_q0_mv = $&op_q0_mv"
echo "gate_op_idd_na = $&op_idd_na"
if op_out_mv > 50 or op_run_mv > 50 or op_window_mv > 50 or op_q4_mv > 50 or op_q3_mv > 50 or op_q0_mv > 50
  echo "error: the gate is not cleared at its operating point"
  quit 1
end

* run the three reads from that point
tran 1p 25000p
echo "gate: transient done, measuring"
let vsup = v(vdd)[0]
let th = vsup / 2
if time[length(time) - 1] < 24999p
  echo "error: run stopped early"
  quit 1
end
let tper = 166.667e-12
let ta = 2807e-12
let tb = ta + 40 * tper
let tc = ta + 96 * tper

* find the falling edges of out
let n = length(time)
let last = n - 1
let prior = n - 2
let high = v(out) gt th
let now = high[1,$&last]
let before = high[0,$&prior]
let later = time[1,$&last]
let falls = (before - now) gt 0.5

* count them in each read, from the en rise to the en fall
let ina = (later gt 1333e-12) * (later lt 6667e-12)
let inb = (later gt 8000e-12) * (later lt 16000e-12)
let inc = (later gt 17333e-12) * (later lt 24000e-12)
let edges_a = mean(falls * ina) * length(falls)
let edges_b = mean(falls * inb) * length(falls)
let edges_c = mean(falls * inc) * length(falls)
echo "gate_edges_bl16 = $&edges_a"
echo "gate_edges_bl16_3bursts = $&edges_b"
echo "gate_edges_bl32 = $&edges_c"

* time the opening against the middle of the static preamble
* Each measurement starts at -1 and must move, because a failed meas keeps its old value.
let open_a = -1
let open_b = -1
let open_c = -1
meas tran open_a when v(xgate.window)=$&th rise=1
meas tran open_b when v(xgate.window)=$&th rise=2
meas tran open_c when v(xgate.window)=$&th rise=3
let shut_a = -1
let shut_b = -1
let shut_c = -1
meas tran shut_a when v(xgate.window)=$&th fall=1
meas tran shut_b when v(xgate.window)=$&th fall=2
meas tran shut_c when v(xgate.window)=$&th fall=3
if open_a < 0 or open_b < 0 or open_c < 0 or shut_a < 0 or shut_b < 0 or shut_c < 0
  echo "error: a read did not open and close"
  quit 1
end
let early_a = (ta - 2 * tper - open_a) * 1e12
let early_b = (tb - 2 * tper - open_b) * 1e12
let early_c = (tc - 2 * tper - open_c) * 1e12
echo "gate_open_before_mid_preamble_a_ps = $&early_a"
echo "gate_open_before_mid_preamble_b_ps = $&early_b"
echo "gate_open_before_mid_preamble_c_ps = $&early_c"

* time the close after the last falling edge of the postamble
let late_a = (shut_a - ta - 15.5 * tper) * 1e12
let late_b = (shut_b - tb - 31.5 * tper) * 1e12
let late_c = (shut_c - tc - 23.5 * tper) * 1e12
echo "gate_close_after_last_edge_a_ps = $&late_a"
echo "gate_close_after_last_edge_b_ps = $&late_b"
echo "gate_close_after_last_edge_c_ps = $&late_c"

* en to run at code 16, and en falling to run falling
let enrun_a = -1
let enrun_b = -1
let enrun_c = -1
meas tran enrun_a trig v(en) val=$&th rise=1 targ v(run) val=$&th rise=1
meas tran enrun_b trig v(en) val=$&th rise=2 targ v(run) val=$&th rise=2
meas tran enrun_c trig v(en) val=$&th rise=3 targ v(run) val=$&th rise=3
let runfall = -1
meas tran runfall trig v(en) val=$&th fall=1 targ v(run) val=$&th fall=1
if enrun_a < 0 or enrun_b < 0 or enrun_c < 0 or runfall < 0
  echo "error: run did not follow en"
  quit 1
end
let enrun_a_ps = enrun_a * 1e12
let enrun_b_ps = enrun_b * 1e12
let enrun_c_ps = enrun_c * 1e12
let runfall_ps = runfall * 1e12
echo "gate_en_to_run_code16_a_ps = $&enrun_a_ps"
echo "gate_en_to_run_code16_b_ps = $&enrun_b_ps"
echo "gate_en_to_run_code16_c_ps = $&enrun_c_ps"
echo "gate_en_fall_to_run_fall_ps = $&runfall_ps"

* highest out while shut, including the chatter after each close
meas tran shutmax_a max v(out) from=1333e-12 to=$&open_a
meas tran shutmax_b max v(out) from=$&shut_a to=$&open_b
meas tran shutmax_c max v(out) from=$&shut_b to=$&open_c
meas tran shutmax_d max v(out) from=$&shut_c to=25000e-12
let shut_mv = shutmax_a
if shutmax_b > shut_mv
  let shut_mv = shutmax_b
end
if shutmax_c > shut_mv
  let shut_mv = shutmax_c
end
if shutmax_d > shut_mv
  let shut_mv = shutmax_d
end
let shut_mv = shut_mv * 1e3
echo "gate_out_while_shut_mv = $&shut_mv"

* insertion delay and high time of the strobe in read B, from the eleventh period on
let tw = tb + 10 * tper - tper / 4
meas tran ins trig v(dqs) val=$&th td=$&tw rise=1 targ v(out) val=$&th td=$&tw rise=1
meas tran hi_in trig v(dqs) val=$&th td=$&tw rise=1 targ v(dqs) val=$&th td=$&tw fall=1
meas tran hi_out trig v(out) val=$&th td=$&tw rise=1 targ v(out) val=$&th td=$&tw fall=1
let ins_ps = ins * 1e12
let duty_ps = (hi_out - hi_in) * 1e12
echo "gate_insertion_rise_ps = $&ins_ps"
echo "gate_high_time_change_ps = $&duty_ps"

* power while running in read B, and with en low before read C
meas tran irun avg i(vddg) from=$&tb to=$&shut_b
meas tran ilow avg i(vddg) from=16500e-12 to=17300e-12
let prun_uw = -irun * vsup * 1e6
let plow_uw = -ilow * vsup * 1e6
echo "gate_power_running_uw = $&prun_uw"
echo "gate_power_en_low_uw = $&plow_uw"

* check the counts
if floor(edges_a + 0.5) <> 16 or floor(edges_b + 0.5) <> 32 or floor(edges_c + 0.5) <> 24
  echo "error: a read did not close by count"
  quit 1
end
.endc
.end
