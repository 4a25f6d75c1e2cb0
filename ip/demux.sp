* demux
.subckt demux d ck run q0 q1 q2 q3 wclk vdd vss
* hold clk high while run is low
* clk is ck OR NOT run. A rise of run is then no clock edge whether ck rests low or high, and the
* even and the odd demux count the same edges.
* Two fins on the pin inverter keep the CK and CKB loads where the strobe benches put them.
Nckip ckinv ck vdd vdd pmos_lvt l=20n nfin=2
Nckin ckinv ck vss vss nmos_lvt l=20n nfin=2
Nclkp1 clk ckinv vdd vdd pmos_lvt l=20n nfin=2
Nclkp2 clk run vdd vdd pmos_lvt l=20n nfin=2
Nclkn1 clk ckinv clks vss nmos_lvt l=20n nfin=3
Nclkn2 clks run vss vss nmos_lvt l=20n nfin=3
* Three fins, because clkb lags clk by this inverter and every latch takes both.
Nclkbp clkb clk vdd vdd pmos_lvt l=20n nfin=3
Nclkbn clkb clk vss vss nmos_lvt l=20n nfin=3

* divide by four
* Johnson counter, cleared to a = b = 0, states 10, 11, 01, 00 on clk rises 1 to 4.
* Both latches of a are static, because wclk must not move while the strobe is stopped and run is
* still high. The latches of b are dynamic and are rewritten every half period during a burst.
* master a, open while clk is low
Nmatn b_n clkb a_next vss nmos_lvt l=20n nfin=1
Nmatp b_n clk a_next vdd pmos_lvt l=20n nfin=1
Nmaip a_next_n a_next vdd vdd pmos_lvt l=20n nfin=1
Nmain a_next_n a_next vss vss nmos_lvt l=20n nfin=1
Nmakp a_next_k a_next_n vdd vdd pmos_lvt l=20n nfin=1
Nmakn a_next_k a_next_n vss vss nmos_lvt l=20n nfin=1
Nmafn a_next_k clk a_next vss nmos_lvt l=20n nfin=1
Nmafp a_next_k clkb a_next vdd pmos_lvt l=20n nfin=1
* Two fins, because run can fall while this latch is open and its input holds a_next high.
Nmarst a_next_n run vdd vdd pmos_lvt l=20n nfin=2

* slave a, open while clk is high
Nsatn a_next_n clk a_hold vss nmos_lvt l=20n nfin=1
Nsatp a_next_n clkb a_hold vdd pmos_lvt l=20n nfin=1
Nsaip a a_hold vdd vdd pmos_lvt l=20n nfin=1
Nsain a a_hold vss vss nmos_lvt l=20n nfin=1
Nsakp a_n a vdd vdd pmos_lvt l=20n nfin=1
Nsakn a_n a vss vss nmos_lvt l=20n nfin=1
Nsafn a_n clkb a_hold vss nmos_lvt l=20n nfin=1
Nsafp a_n clk a_hold vdd pmos_lvt l=20n nfin=1
* When run falls with ck low, clk rises and opens this latch before the master is cleared.
* Two fins hold a low through that overlap, so wclk gives no pulse at the end of a read.
Nsarst a_hold run vdd vdd pmos_lvt l=20n nfin=2

* master b, open while clk is low
Nmbtn a_n clkb b_next_n vss nmos_lvt l=20n nfin=1
Nmbtp a_n clk b_next_n vdd pmos_lvt l=20n nfin=1
Nmbip b_next b_next_n vdd vdd pmos_lvt l=20n nfin=1
Nmbin b_next b_next_n vss vss nmos_lvt l=20n nfin=1
Nmbrst b_next_n run vdd vdd pmos_lvt l=20n nfin=1

* slave b, open while clk is high
Nsbtn b_next clk b vss nmos_lvt l=20n nfin=1
Nsbtp b_next clkb b vdd pmos_lvt l=20n nfin=1
Nsbip b_n b vdd vdd pmos_lvt l=20n nfin=1
Nsbin b_n b vss vss nmos_lvt l=20n nfin=1

* drive wclk, two fins for the gather input and its wire
Nwclkp wclk a_n vdd vdd pmos_lvt l=20n nfin=2
Nwclkn wclk a_n vss vss nmos_lvt l=20n nfin=2

* invert d for the last bit of the nibble
Ndp d_n d vdd vdd pmos_lvt l=20n nfin=1
Ndn d_n d vss vss nmos_lvt l=20n nfin=1

* capture bits 1 to 3 of the nibble
* Each capture window ends on a falling edge of ck, in the middle of the sampler's output bit, and
* the latch holds the bit until the nibble is loaded. In c2 and c3 the device next to the storage
* node is on while run is low, to leave no node between the pair floating then. In c1 the device on
* a sits next to the storage node, because b_next_n turns on again at fall 3 while c1 still holds
* its bit, and the stack node would then share a stale level with c1.
* bit 1, open from clk rise 1 (a rises) to fall 1 (b_next rises)
Nc1n1 d b_next_n c1_ns vss nmos_lvt l=20n nfin=1
Nc1n2 c1_ns a c1 vss nmos_lvt l=20n nfin=1
Nc1p1 d b_next c1_ps vdd pmos_lvt l=20n nfin=1
Nc1p2 c1_ps a_n c1 vdd pmos_lvt l=20n nfin=1
Nc1rst c1 run vdd vdd pmos_lvt l=20n nfin=1
Nc1ip c1_n c1 vdd vdd pmos_lvt l=20n nfin=1
Nc1in c1_n c1 vss vss nmos_lvt l=20n nfin=1

* bit 2, open while clk and a_next are high (rises 1 and 2), closes on fall 2
Nc2n1 d a_next_k c2_ns vss nmos_lvt l=20n nfin=1
Nc2n2 c2_ns clk c2 vss nmos_lvt l=20n nfin=1
Nc2p1 d a_next_n c2_ps vdd pmos_lvt l=20n nfin=1
Nc2p2 c2_ps clkb c2 vdd pmos_lvt l=20n nfin=1
Nc2rst c2 run vdd vdd pmos_lvt l=20n nfin=1
Nc2ip c2_n c2 vdd vdd pmos_lvt l=20n nfin=1
Nc2in c2_n c2 vss vss nmos_lvt l=20n nfin=1

* bit 3, open while clk and b_next are high (rises 2 and 3), closes on fall 3
Nc3n1 d b_next c3_ns vss nmos_lvt l=20n nfin=1
Nc3n2 c3_ns clk c3 vss nmos_lvt l=20n nfin=1
Nc3p1 d b_next_n c3_ps vdd pmos_lvt l=20n nfin=1
Nc3p2 c3_ps clkb c3 vdd pmos_lvt l=20n nfin=1
Nc3rst c3 run vdd vdd pmos_lvt l=20n nfin=1
Nc3ip c3_n c3 vdd vdd pmos_lvt l=20n nfin=1
Nc3in c3_n c3 vss vss nmos_lvt l=20n nfin=1

* arm the nibble load on the first falling edge of clk after run rises
* armed_n is precharged while run is low and pulled low whenever clkb is high. Without it the load
* would open when run rises, because the cleared counter sits in the state that loads the nibble.
* On that edge a_next rises through the master's PMOS before clkb rises, so no load pulse
* gets through.
Narmp armed_n run vdd vdd pmos_lvt l=20n nfin=1
Narmn armed_n clkb vss vss nmos_lvt l=20n nfin=1

* load the nibble from rise 4 (b falls) to fall 4 (a_next rises)
* Three fins in the stacked pull-up keep the load window near half a period at ss.
Nldpr lds1 armed_n vdd vdd pmos_lvt l=20n nfin=3
Nldpa lds2 a_next lds1 vdd pmos_lvt l=20n nfin=3
Nldpb load b lds2 vdd pmos_lvt l=20n nfin=3
Nldnr load armed_n vss vss nmos_lvt l=20n nfin=1
Nldna load a_next vss vss nmos_lvt l=20n nfin=1
Nldnb load b vss vss nmos_lvt l=20n nfin=1
Nldbp load_n load vdd vdd pmos_lvt l=20n nfin=2
Nldbn load_n load vss vss nmos_lvt l=20n nfin=2

* hold the nibble and drive q
Nn0n c1_n load n0 vss nmos_lvt l=20n nfin=1
Nn0p c1_n load_n n0 vdd pmos_lvt l=20n nfin=1
Nn0rst n0 run vdd vdd pmos_lvt l=20n nfin=1
Nq0p q0 n0 vdd vdd pmos_lvt l=20n nfin=1
Nq0n q0 n0 vss vss nmos_lvt l=20n nfin=1

Nn1n c2_n load n1 vss nmos_lvt l=20n nfin=1
Nn1p c2_n load_n n1 vdd pmos_lvt l=20n nfin=1
Nn1rst n1 run vdd vdd pmos_lvt l=20n nfin=1
Nq1p q1 n1 vdd vdd pmos_lvt l=20n nfin=1
Nq1n q1 n1 vss vss nmos_lvt l=20n nfin=1

Nn2n c3_n load n2 vss nmos_lvt l=20n nfin=1
Nn2p c3_n load_n n2 vdd pmos_lvt l=20n nfin=1
Nn2rst n2 run vdd vdd pmos_lvt l=20n nfin=1
Nq2p q2 n2 vdd vdd pmos_lvt l=20n nfin=1
Nq2n q2 n2 vss vss nmos_lvt l=20n nfin=1

Nn3n d_n load n3 vss nmos_lvt l=20n nfin=1
Nn3p d_n load_n n3 vdd pmos_lvt l=20n nfin=1
Nn3rst n3 run vdd vdd pmos_lvt l=20n nfin=1
Nq3p q3 n3 vdd vdd pmos_lvt l=20n nfin=1
Nq3n q3 n3 vss vss nmos_lvt l=20n nfin=1

* wire loads
Cw1 ckinv vss {0.15f*cspread*wires}
Cw2 clk vss {0.15f*cspread*wires}
Cw3 clkb vss {0.15f*cspread*wires}
Cw4 a_next vss {0.15f*cspread*wires}
Cw5 a_next_n vss {0.15f*cspread*wires}
Cw6 a_next_k vss {0.15f*cspread*wires}
Cw7 a_hold vss {0.15f*cspread*wires}
Cw8 a vss {0.15f*cspread*wires}
Cw9 a_n vss {0.15f*cspread*wires}
Cw10 b_next_n vss {0.15f*cspread*wires}
Cw11 b_next vss {0.15f*cspread*wires}
Cw12 b vss {0.15f*cspread*wires}
Cw13 b_n vss {0.15f*cspread*wires}
Cw14 d_n vss {0.15f*cspread*wires}
Cw15 c1 vss {0.15f*cspread*wires}
Cw16 c1_n vss {0.15f*cspread*wires}
Cw17 c2 vss {0.15f*cspread*wires}
Cw18 c2_n vss {0.15f*cspread*wires}
Cw19 c3 vss {0.15f*cspread*wires}
Cw20 c3_n vss {0.15f*cspread*wires}
Cw21 load_n vss {0.15f*cspread*wires}
Cw22 load vss {0.15f*cspread*wires}
Cw23 n0 vss {0.15f*cspread*wires}
Cw24 n1 vss {0.15f*cspread*wires}
Cw25 n2 vss {0.15f*cspread*wires}
Cw26 n3 vss {0.15f*cspread*wires}
Cw27 armed_n vss {0.15f*cspread*wires}
Cw28 clks vss {0.15f*cspread*wires}
Cw29 c1_ns vss {0.15f*cspread*wires}
Cw30 c1_ps vss {0.15f*cspread*wires}
Cw31 c2_ns vss {0.15f*cspread*wires}
Cw32 c2_ps vss {0.15f*cspread*wires}
Cw33 c3_ns vss {0.15f*cspread*wires}
Cw34 c3_ps vss {0.15f*cspread*wires}
Cw35 lds1 vss {0.15f*cspread*wires}
Cw36 lds2 vss {0.15f*cspread*wires}
.ends demux
