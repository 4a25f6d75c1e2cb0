* slice
* Read-data slice of one DQ bit with its strobe path. Included by the benches; signoff lists its
* leaf blocks, not this cell.
.subckt slice dq dqs_t dqs_c vref cal term_en en cont bl32
+ g0 g1 g2 g3 g4 d0 d1 d2 d3 d4 d5 d6 c0 c1 c2 f0 f1 f2 f3 f4 f5 k0 k1 k2 k3 k4 k5
+ te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 detclk chop up
+ qe0 qe1 qe2 qe3 wclke qo0 qo1 qo2 qo3 wclko iref vdd vss tret

* bias
xbias iref nbias pbias vdd vss bias

* pins: pads and termination
* The DQ termination returns through its own pin, tret, so that its power can be measured.
xpad dq vdd vss pad
xpadt dqs_t vdd vss pad
xpadc dqs_c vdd vss pad
xterm dq term_en tret term
xtermt dqs_t term_en vss term
xtermc dqs_c term_en vss term

* data receiver
xrx dq vref cal outp outn nbias vdd vss rxamp

* strobe path
xrxs dqs_t dqs_c dqs nbias vdd vss rxdqs
xgate dqs en cont g0 g1 g2 g3 g4 bl32 gout run nbias vdd vss gate
xdcc gout dout d0 d1 d2 d3 d4 d5 d6 nbias pbias vdd vss dcc
xdly dout yout c0 c1 c2 f0 f1 f2 f3 f4 f5 nbias pbias vdd vss dly
xdist yout sout vdd vss dist
xdsk sout kout k0 k1 k2 k3 k4 k5 vdd vss dsk
xckg kout ck ckb vdd vss ckgen
xdet ck ckb detclk chop up vdd vss dutydet

* samplers, even on CK and odd on CKB, and their demuxes
xsme outp outn ck run qe te0 te1 te2 te3 te4 te5 nbias vdd vss sampler
xsmo outp outn ckb run qo to0 to1 to2 to3 to4 to5 nbias vdd vss sampler
xdme qe ck run qe0 qe1 qe2 qe3 wclke vdd vss demux
xdmo qo ckb run qo0 qo1 qo2 qo3 wclko vdd vss demux

* wire loads of the nets between blocks
Cwdqs dqs vss {0.15f*cspread*wires}
Cwgout gout vss {0.15f*cspread*wires}
Cwdout dout vss {0.15f*cspread*wires}
Cwyout yout vss {0.15f*cspread*wires}
Cwkout kout vss {0.15f*cspread*wires}
Cwck ck vss {0.15f*cspread*wires}
Cwckb ckb vss {0.15f*cspread*wires}
Cwrun run vss {0.15f*cspread*wires}
Cwoutp outp vss {0.15f*cspread*wires}
Cwoutn outn vss {0.15f*cspread*wires}
Cwqe qe vss {0.15f*cspread*wires}
Cwqo qo vss {0.15f*cspread*wires}
Cwwclke wclke vss {0.15f*cspread*wires}
Cwwclko wclko vss {0.15f*cspread*wires}
Cwnbias nbias vss {0.15f*cspread*wires}
Cwpbias pbias vss {0.15f*cspread*wires}
Cwdet up vss {0.15f*cspread*wires}
.ends slice
