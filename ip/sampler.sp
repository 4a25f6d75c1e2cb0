* sampler
.subckt sampler inp inn clk q t0 t1 t2 t3 t4 t5 vdd vss
* clocked tail and input pair
* Sixteen fins a side hold the pair's own offset near 5 mV sigma and keep the trim pairs' share of gm small.
* The tail is sized for a 3 mV decision well inside the clock high time at ss.
Ntail tail clk vss vss nmos_lvt l=20n nfin=12
Ninp dip inp tail vss nmos_lvt l=20n nfin=16
Ninn din inn tail vss nmos_lvt l=20n nfin=16

* cross-coupled latch, 4 fins to regenerate well inside the high phase
Nlatn outn outp dip vss nmos_lvt l=20n nfin=4
Nlatp outp outn din vss nmos_lvt l=20n nfin=4
Nloadn outn outp vdd vdd pmos_lvt l=20n nfin=4
Nloadp outp outn vdd vdd pmos_lvt l=20n nfin=4

* reset to vdd while clk is low, 2 fins restore every node within the low phase
Nrstdip dip clk vdd vdd pmos_lvt l=20n nfin=2
Nrstdin din clk vdd vdd pmos_lvt l=20n nfin=2
Nrstoutn outn clk vdd vdd pmos_lvt l=20n nfin=2
Nrstoutp outp clk vdd vdd pmos_lvt l=20n nfin=2

* trim pairs on the input pair's tail
* Every bit sees the same gate difference around the input common mode, so each unit fin matches an input fin
* and the bit weights are set by fin counts alone.
Xbit0 dip din tail t0 vh vl vdd vss sampler_trimbit fins=1
Xbit1 dip din tail t1 vh vl vdd vss sampler_trimbit fins=2
Xbit2 dip din tail t2 vh vl vdd vss sampler_trimbit fins=4
Xbit3 dip din tail t3 vh vl vdd vss sampler_trimbit fins=8
Xbit4 dip din tail t4 vh vl vdd vss sampler_trimbit fins=16
Xbit5 dip din tail t5 vh vl vdd vss sampler_trimbit fins=32

* trim references around the input common mode
* The outer legs are ratioed 2:3 so that they draw no net current from cm at 0.42 V. Lower values would pull
* cm away from the input common mode through the taps and weaken the trim at the ends of the input range.
Rcmp inp cm {25k*rspread}
Rcmn inn cm {25k*rspread}
Rtop vdd vh {300k*rspread}
Rmidh vh cm {12k*rspread}
Rmidl cm vl {12k*rspread}
Rbot vl vss {450k*rspread}

* output buffers
* Inverters give both latch outputs the same load whatever q holds. A NAND latch here gave 8 mV of decision memory.
Nbufpn setp outn vss vss nmos_lvt l=20n nfin=2
Nbufpp setp outn vdd vdd pmos_lvt l=20n nfin=2
Nbufnn setn outp vss vss nmos_lvt l=20n nfin=2
Nbufnp setn outp vdd vdd pmos_lvt l=20n nfin=2

* SR latch, NOR gates sized to drive the demux input
Xresq q setn qb vdd vss sampler_nor
Xsetqb qb setp q vdd vss sampler_nor

* wire loads
Cw1 tail vss {0.15f*cspread*wires}
Cw2 dip vss {0.15f*cspread*wires}
Cw3 din vss {0.15f*cspread*wires}
Cw4 outn vss {0.15f*cspread*wires}
Cw5 outp vss {0.15f*cspread*wires}
Cw6 cm vss {0.15f*cspread*wires}
Cw7 vh vss {0.15f*cspread*wires}
Cw8 vl vss {0.15f*cspread*wires}
Cw9 setp vss {0.15f*cspread*wires}
Cw10 setn vss {0.15f*cspread*wires}
Cw11 qb vss {0.15f*cspread*wires}
Cw12 q vss {0.15f*cspread*wires}
.ends sampler

.subckt sampler_trimbit dip din tail t vh vl vdd vss fins=1
* code bit complement, 1 fin for a static level
Ninvn tb t vss vss nmos_lvt l=20n nfin=1
Ninvp tb t vdd vdd pmos_lvt l=20n nfin=1

* select vh or vl for each gate
* Switches and hold capacitors scale with the bit's fins so that every unit fin sees the same clock kickback.
* With equal switches the MSB gates sagged more than the LSB gates. No capacitor is placed on vh or vl, to keep
* their recovery short after a code change moves hold charge between them.
Nselpn gatep t vl vss nmos_lvt l=20n nfin={fins}
Nselpp gatep t vh vdd pmos_lvt l=20n nfin={fins}
Nselnn gaten tb vl vss nmos_lvt l=20n nfin={fins}
Nselnp gaten tb vh vdd pmos_lvt l=20n nfin={fins}
Cholp gatep vss {fins*1f*cspread}
Choln gaten vss {fins*1f*cspread}

* trim devices
Ntrimp dip gatep tail vss nmos_lvt l=20n nfin={fins}
Ntrimn din gaten tail vss nmos_lvt l=20n nfin={fins}

* wire loads
Cw1 tb vss {0.15f*cspread*wires}
Cw2 gatep vss {0.15f*cspread*wires}
Cw3 gaten vss {0.15f*cspread*wires}
.ends sampler_trimbit

.subckt sampler_nor y a b vdd vss
* stacked 3-fin PMOS to roughly match the 2-fin NMOS pull-down
Npa mid a vdd vdd pmos_lvt l=20n nfin=3
Npb y b mid vdd pmos_lvt l=20n nfin=3
Nna y a vss vss nmos_lvt l=20n nfin=2
Nnb y b vss vss nmos_lvt l=20n nfin=2
Cw1 mid vss {0.15f*cspread*wires}
.ends sampler_nor
