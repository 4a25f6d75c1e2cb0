* sampler
.subckt sampler inp inn clk run q t0 t1 t2 t3 t4 t5 nbias vdd vss
* clocked tail and input pair
* Sixteen fins a side hold the pair's own offset near 5 mV sigma.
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

* trim pair on the input pair's tail and drains
* It matches the input pair, so a gate difference d moves the trip point by about d when both pairs sit
* at the same common mode, whatever the tail does. It is never made larger than the input pair.
Ntrp dip tp tail vss nmos_lvt l=20n nfin=16
Ntrn din tn tail vss nmos_lvt l=20n nfin=16

* code buffers, tb drives the tp ladder and tbb the tn ladder
* Each output drives one 40k leg. 12 NMOS and 16 PMOS fins give about the same on-resistance at
* both levels (near 0.45k at tt), far below the ladder's 20k, so the stage weights hold at every corner.
Nib0n tb0 t0 vss vss nmos_lvt l=20n nfin=12
Nib0p tb0 t0 vdd vdd pmos_lvt l=20n nfin=16
Nib1n tb1 t1 vss vss nmos_lvt l=20n nfin=12
Nib1p tb1 t1 vdd vdd pmos_lvt l=20n nfin=16
Nib2n tb2 t2 vss vss nmos_lvt l=20n nfin=12
Nib2p tb2 t2 vdd vdd pmos_lvt l=20n nfin=16
Nib3n tb3 t3 vss vss nmos_lvt l=20n nfin=12
Nib3p tb3 t3 vdd vdd pmos_lvt l=20n nfin=16
Nib4n tb4 t4 vss vss nmos_lvt l=20n nfin=12
Nib4p tb4 t4 vdd vdd pmos_lvt l=20n nfin=16
Nib5n tb5 t5 vss vss nmos_lvt l=20n nfin=12
Nib5p tb5 t5 vdd vdd pmos_lvt l=20n nfin=16
Nibb0n tbb0 tb0 vss vss nmos_lvt l=20n nfin=12
Nibb0p tbb0 tb0 vdd vdd pmos_lvt l=20n nfin=16
Nibb1n tbb1 tb1 vss vss nmos_lvt l=20n nfin=12
Nibb1p tbb1 tb1 vdd vdd pmos_lvt l=20n nfin=16
Nibb2n tbb2 tb2 vss vss nmos_lvt l=20n nfin=12
Nibb2p tbb2 tb2 vdd vdd pmos_lvt l=20n nfin=16
Nibb3n tbb3 tb3 vss vss nmos_lvt l=20n nfin=12
Nibb3p tbb3 tb3 vdd vdd pmos_lvt l=20n nfin=16
Nibb4n tbb4 tb4 vss vss nmos_lvt l=20n nfin=12
Nibb4p tbb4 tb4 vdd vdd pmos_lvt l=20n nfin=16
Nibb5n tbb5 tb5 vss vss nmos_lvt l=20n nfin=12
Nibb5p tbb5 tb5 vdd vdd pmos_lvt l=20n nfin=16

* R-2R ladders from the buffered code, each output a fraction of vdd with 20k behind it
Xladp tb0 tb1 tb2 tb3 tb4 tb5 tp vdd vss sampler_ladder
Xladn tbb0 tbb1 tbb2 tbb3 tbb4 tbb5 tn vdd vss sampler_ladder

* centre the trim gates on the sensed input common mode
* 3.4k to cms against the 20k ladder output and 73.5k to vdd leaves 0.14 of the ladder swing on each
* gate, so the trim step is a fixed fraction of vdd. The pull-up centres the ladder side near 0.6 vdd,
* close to the input common mode, so little current flows through the 25k sense resistors.
* The 5 fF hold the trim gates against kickback and settle a code change within one strobe period.
Rsnp inp cms {25k*rspread}
Rsnn inn cms {25k*rspread}
Rbtp tp cms {3.4k*rspread}
Rbtn tn cms {3.4k*rspread}
Rutp vdd tp {73.5k*rspread}
Rutn vdd tn {73.5k*rspread}
Ctp tp vss {5f*cspread}
Ctn tn vss {5f*cspread}
Ccm cms vss {20f*cspread}

* output buffers
* Inverters give both latch outputs the same load whatever q holds. A NAND latch here gave 8 mV of decision memory.
Nbufpn setp outn vss vss nmos_lvt l=20n nfin=2
Nbufpp setp outn vdd vdd pmos_lvt l=20n nfin=2
Nbufnn setn outp vss vss nmos_lvt l=20n nfin=2
Nbufnp setn outp vdd vdd pmos_lvt l=20n nfin=2

* SR latch, NOR gates sized to drive the demux input
Xresq q setn qb vdd vss sampler_nor

* qb gate with the clear, holds qb high and so q low while run is low
Nqbpa qbm setp vdd vdd pmos_lvt l=20n nfin=3
Nqbpb qb q qbm vdd pmos_lvt l=20n nfin=3
Nqbpr qb run vdd vdd pmos_lvt l=20n nfin=2
Nqbna qb setp qbs vss nmos_lvt l=20n nfin=2
Nqbnb qb q qbs vss nmos_lvt l=20n nfin=2
Nqbnr qbs run vss vss nmos_lvt l=20n nfin=4

* wire loads
Cw1 tail vss {0.15f*cspread*wires}
Cw2 dip vss {0.15f*cspread*wires}
Cw3 din vss {0.15f*cspread*wires}
Cw4 outn vss {0.15f*cspread*wires}
Cw5 outp vss {0.15f*cspread*wires}
Cw6 tp vss {0.15f*cspread*wires}
Cw7 tn vss {0.15f*cspread*wires}
Cw8 cms vss {0.15f*cspread*wires}
Cw9 setp vss {0.15f*cspread*wires}
Cw10 setn vss {0.15f*cspread*wires}
Cw11 qb vss {0.15f*cspread*wires}
Cw12 q vss {0.15f*cspread*wires}
Cw13 qbm vss {0.15f*cspread*wires}
Cw14 qbs vss {0.15f*cspread*wires}
Cw15 tb0 vss {0.15f*cspread*wires}
Cw16 tb1 vss {0.15f*cspread*wires}
Cw17 tb2 vss {0.15f*cspread*wires}
Cw18 tb3 vss {0.15f*cspread*wires}
Cw19 tb4 vss {0.15f*cspread*wires}
Cw20 tb5 vss {0.15f*cspread*wires}
Cw21 tbb0 vss {0.15f*cspread*wires}
Cw22 tbb1 vss {0.15f*cspread*wires}
Cw23 tbb2 vss {0.15f*cspread*wires}
Cw24 tbb3 vss {0.15f*cspread*wires}
Cw25 tbb4 vss {0.15f*cspread*wires}
Cw26 tbb5 vss {0.15f*cspread*wires}
.ends sampler

.subckt sampler_nor y a b vdd vss
* stacked 3-fin PMOS to roughly match the 2-fin NMOS pull-down
Npa mid a vdd vdd pmos_lvt l=20n nfin=3
Npb y b mid vdd pmos_lvt l=20n nfin=3
Nna y a vss vss nmos_lvt l=20n nfin=2
Nnb y b vss vss nmos_lvt l=20n nfin=2
Cw1 mid vss {0.15f*cspread*wires}
.ends sampler_nor

.subckt sampler_ladder b0 b1 b2 b3 b4 b5 out vdd vss
* R-2R, R = 20k, LSB end terminated to vss
* Every leg carries a buffer's 0.45k on-resistance (tt), so the termination goes through a like NMOS
* and each series resistor is R plus half of it.
Nterm nt vdd vss vss nmos_lvt l=20n nfin=12
Rterm n0 nt {40k*rspread}
Rleg0 b0 n0 {40k*rspread}
Rser1 n0 n1 {20.2k*rspread}
Rleg1 b1 n1 {40k*rspread}
Rser2 n1 n2 {20.2k*rspread}
Rleg2 b2 n2 {40k*rspread}
Rser3 n2 n3 {20.2k*rspread}
Rleg3 b3 n3 {40k*rspread}
Rser4 n3 n4 {20.2k*rspread}
Rleg4 b4 n4 {40k*rspread}
Rser5 n4 out {20.2k*rspread}
Rleg5 b5 out {40k*rspread}
Cw0 nt vss {0.15f*cspread*wires}
Cw1 n0 vss {0.15f*cspread*wires}
Cw2 n1 vss {0.15f*cspread*wires}
Cw3 n2 vss {0.15f*cspread*wires}
Cw4 n3 vss {0.15f*cspread*wires}
Cw5 n4 vss {0.15f*cspread*wires}
.ends sampler_ladder
