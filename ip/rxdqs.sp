* rxdqs
.subckt rxdqs inp inn out nbias vdd vss
* NMOS pair for the short mode
* The short mode swings the pins nearly rail to rail, so 80 uA is enough. A larger tail pulls an and ap
* further below their long-mode level, and the second stage's duty error follows that level (-1.1 %
* with 240 uA, -0.25 % with 80 uA, tt). Fewer pair fins also leave less capacitance on an and ap.
Nn1 an inp tn vss nmos_lvt l=20n nfin=12
Nn2 ap inn tn vss nmos_lvt l=20n nfin=12
Ntn tn nbias vss vss nmos_lvt l=20n nfin=16

* PMOS pair for the long mode, source-degenerated
* 30 fins against 24 make up for the weaker PMOS fin. The RC between the sources halves the gain
* below about 2 GHz against 6 GHz, which takes back most of the duty error of the long channel,
* because the channel keeps the strobe's mean level and attenuates its fundamental.
Np1 an inp tp1 vdd pmos_lvt l=20n nfin=30
Np2 ap inn tp2 vdd pmos_lvt l=20n nfin=30
Ntp1 tp1 pbl vdd vdd pmos_lvt l=20n nfin=24
Ntp2 tp2 pbl vdd vdd pmos_lvt l=20n nfin=24
Rdeg tp1 tp2 {3k*rspread}
Cdeg tp1 tp2 {30f*cspread}

* local PMOS bias from nbias
Nbn pbl nbias vss vss nmos_lvt l=20n nfin=4
Nbp pbl pbl vdd vdd pmos_lvt l=20n nfin=4

* Thevenin loads, 700 ohm to vdd/2
* The mid-rail source makes up for the current the cross-coupled pair draws, so an and ap still sit
* near mid-rail in both modes.
Rpu1 an vdd {1.4k*rspread}
Rpd1 an vss {1.4k*rspread}
Rpu2 ap vdd {1.4k*rspread}
Rpd2 ap vss {1.4k*rspread}

* cross-coupled pair on the loads, 120 uA tail from nbias
* Its negative conductance lifts the long-mode gain. A fixed tail holds gm times R steadier over the
* corners than a pair biased by its gate voltage alone, which gave a gain of 1.9 and 2.5 dB of droop
* at 14 GHz at ff.
Nxn1 an ap tx vss nmos_lvt l=20n nfin=10
Nxn2 ap an tx vss nmos_lvt l=20n nfin=10
Nxt tx nbias vss vss nmos_lvt l=20n nfin=24

* self-biased second stage, bias taken from the ap side
* The tails follow the common mode of an and ap, so the output ob is set by an - ap alone.
* The pairs are kept at 16 and 12 fins because their gates load the first stage.
Nstp sp ba vdd vdd pmos_lvt l=20n nfin=24
Nstn sn ba vss vss nmos_lvt l=20n nfin=16
Nsp1 ba ap sp vdd pmos_lvt l=20n nfin=16
Nsp2 ob an sp vdd pmos_lvt l=20n nfin=16
Nsn1 ba ap sn vss nmos_lvt l=20n nfin=12
Nsn2 ob an sn vss nmos_lvt l=20n nfin=12

* output buffer, equal fins for equal rise and fall
Ni1n oc ob vss vss nmos_lvt l=20n nfin=6
Ni1p oc ob vdd vdd pmos_lvt l=20n nfin=6
Ni2n out oc vss vss nmos_lvt l=20n nfin=8
Ni2p out oc vdd vdd pmos_lvt l=20n nfin=8

Cw1 an vss {0.15f*cspread*wires}
Cw2 ap vss {0.15f*cspread*wires}
Cw3 tn vss {0.15f*cspread*wires}
Cw4 tp1 vss {0.15f*cspread*wires}
Cw12 tp2 vss {0.15f*cspread*wires}
Cw5 pbl vss {0.15f*cspread*wires}
Cw6 sp vss {0.15f*cspread*wires}
Cw7 sn vss {0.15f*cspread*wires}
Cw8 ba vss {0.15f*cspread*wires}
Cw9 ob vss {0.15f*cspread*wires}
Cw10 oc vss {0.15f*cspread*wires}
Cw11 tx vss {0.15f*cspread*wires}
.ends rxdqs
