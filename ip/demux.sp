* demux
.subckt demux d ck run q0 q1 q2 q3 wclk vdd vss
* buffer the strobe
* Two fins, because each of ckn and ckp drives 24 clock gates in six flops.
Nckp ckn ck vdd vdd pmos_lvt l=20n nfin=2
Nckn ckn ck vss vss nmos_lvt l=20n nfin=2
Nckbp ckp ckn vdd vdd pmos_lvt l=20n nfin=2
Nckbn ckp ckn vss vss nmos_lvt l=20n nfin=2

* invert run for the reset gates
* One fin, because rst only moves between bursts.
Nrstp rst run vdd vdd pmos_lvt l=20n nfin=1
Nrstn rst run vss vss nmos_lvt l=20n nfin=1

* divide by four
* The Johnson pair leaves reset at 00, so a rises on ck rising edges 1, 5, 9 and so on.
xdiva bn a ckp ckn run rst vdd vss demux_dffr
xdivb a b ckp ckn run rst vdd vss demux_dffr
Nbnp bn b vdd vdd pmos_lvt l=20n nfin=1
Nbnn bn b vss vss nmos_lvt l=20n nfin=1

* buffer the word clock
* Two fins, because wck drives the nibble flops and wclk the next stage.
Nwbp wckb a vdd vdd pmos_lvt l=20n nfin=2
Nwbn wckb a vss vss nmos_lvt l=20n nfin=2
Nwcp wck wckb vdd vdd pmos_lvt l=20n nfin=2
Nwcn wck wckb vss vss nmos_lvt l=20n nfin=2
Nwop wclk wckb vdd vdd pmos_lvt l=20n nfin=2
Nwon wclk wckb vss vss nmos_lvt l=20n nfin=2

* shift d in on the falling edge of ck
* The falling edge lands near the middle of the window in which d is stable,
* and it keeps the shift register away from the wck edge that reads it.
xsh0 d s0 ckn ckp vdd vss demux_dff
xsh1 s0 s1 ckn ckp vdd vss demux_dff
xsh2 s1 s2 ckn ckp vdd vss demux_dff
xsh3 s2 s3 ckn ckp vdd vss demux_dff

* load the nibble
xnib0 s3 q0 wck wckb run rst vdd vss demux_dffr
xnib1 s2 q1 wck wckb run rst vdd vss demux_dffr
xnib2 s1 q2 wck wckb run rst vdd vss demux_dffr
xnib3 s0 q3 wck wckb run rst vdd vss demux_dffr

Cw1 ckn vss {0.15f*cspread*wires}
Cw2 ckp vss {0.15f*cspread*wires}
Cw3 rst vss {0.15f*cspread*wires}
Cw4 a vss {0.15f*cspread*wires}
Cw5 b vss {0.15f*cspread*wires}
Cw6 bn vss {0.15f*cspread*wires}
Cw7 wckb vss {0.15f*cspread*wires}
Cw8 wck vss {0.15f*cspread*wires}
Cw9 s0 vss {0.15f*cspread*wires}
Cw10 s1 vss {0.15f*cspread*wires}
Cw11 s2 vss {0.15f*cspread*wires}
Cw12 s3 vss {0.15f*cspread*wires}
.ends demux

* static master-slave flop on the rising edge of clk
* One fin throughout, because every node drives one or two gates.
.subckt demux_dff d q clk clkb vdd vss
* invert the input
Nip n1 d vdd vdd pmos_lvt l=20n nfin=1
Nin n1 d vss vss nmos_lvt l=20n nfin=1

* pass while clk is low, hold while high
Nmtn n1 clkb m vss nmos_lvt l=20n nfin=1
Nmtp n1 clk m vdd pmos_lvt l=20n nfin=1
Nmip mb m vdd vdd pmos_lvt l=20n nfin=1
Nmin mb m vss vss nmos_lvt l=20n nfin=1
Nmfp1 mfp mb vdd vdd pmos_lvt l=20n nfin=1
Nmfp2 m clkb mfp vdd pmos_lvt l=20n nfin=1
Nmfn2 m clk mfn vss nmos_lvt l=20n nfin=1
Nmfn1 mfn mb vss vss nmos_lvt l=20n nfin=1

* pass while clk is high, hold while low
Nstn mb clk s vss nmos_lvt l=20n nfin=1
Nstp mb clkb s vdd pmos_lvt l=20n nfin=1
Nsip sb s vdd vdd pmos_lvt l=20n nfin=1
Nsin sb s vss vss nmos_lvt l=20n nfin=1
Nsfp1 sfp sb vdd vdd pmos_lvt l=20n nfin=1
Nsfp2 s clk sfp vdd pmos_lvt l=20n nfin=1
Nsfn2 s clkb sfn vss nmos_lvt l=20n nfin=1
Nsfn1 sfn sb vss vss nmos_lvt l=20n nfin=1

* drive the output
Nop q sb vdd vdd pmos_lvt l=20n nfin=1
Non q sb vss vss nmos_lvt l=20n nfin=1

Cw1 n1 vss {0.15f*cspread*wires}
Cw2 m vss {0.15f*cspread*wires}
Cw3 mb vss {0.15f*cspread*wires}
Cw4 s vss {0.15f*cspread*wires}
Cw5 sb vss {0.15f*cspread*wires}
.ends demux_dff

* same flop with q held low while run is low
* Both latches are forced, because run can rise with clk at either level and the
* open latch then passes on the state of the closed one.
.subckt demux_dffr d q clk clkb run rst vdd vss
Nip n1 d vdd vdd pmos_lvt l=20n nfin=1
Nin n1 d vss vss nmos_lvt l=20n nfin=1

* pull mb low in reset
* Two fins on the stacked PMOS to keep the NOR pull-up near an inverter's.
Nmtn n1 clkb m vss nmos_lvt l=20n nfin=1
Nmtp n1 clk m vdd pmos_lvt l=20n nfin=1
Nmip1 mbp rst vdd vdd pmos_lvt l=20n nfin=2
Nmip2 mb m mbp vdd pmos_lvt l=20n nfin=2
Nmin1 mb m vss vss nmos_lvt l=20n nfin=1
Nmin2 mb rst vss vss nmos_lvt l=20n nfin=1
Nmfp1 mfp mb vdd vdd pmos_lvt l=20n nfin=1
Nmfp2 m clkb mfp vdd pmos_lvt l=20n nfin=1
Nmfn2 m clk mfn vss nmos_lvt l=20n nfin=1
Nmfn1 mfn mb vss vss nmos_lvt l=20n nfin=1

* pull sb high in reset
* Two fins on the stacked NMOS to keep the NAND pull-down near an inverter's.
Nstn mb clk s vss nmos_lvt l=20n nfin=1
Nstp mb clkb s vdd pmos_lvt l=20n nfin=1
Nsip1 sb s vdd vdd pmos_lvt l=20n nfin=1
Nsip2 sb run vdd vdd pmos_lvt l=20n nfin=1
Nsin2 sb s sbn vss nmos_lvt l=20n nfin=2
Nsin1 sbn run vss vss nmos_lvt l=20n nfin=2
Nsfp1 sfp sb vdd vdd pmos_lvt l=20n nfin=1
Nsfp2 s clk sfp vdd pmos_lvt l=20n nfin=1
Nsfn2 s clkb sfn vss nmos_lvt l=20n nfin=1
Nsfn1 sfn sb vss vss nmos_lvt l=20n nfin=1

Nop q sb vdd vdd pmos_lvt l=20n nfin=1
Non q sb vss vss nmos_lvt l=20n nfin=1

Cw1 n1 vss {0.15f*cspread*wires}
Cw2 m vss {0.15f*cspread*wires}
Cw3 mb vss {0.15f*cspread*wires}
Cw4 s vss {0.15f*cspread*wires}
Cw5 sb vss {0.15f*cspread*wires}
.ends demux_dffr
