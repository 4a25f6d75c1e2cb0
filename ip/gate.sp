* gate
.subckt gate dqs en cont f0 f1 f2 f3 f4 bl32 out run nbias vdd vss
* buffer the enable
* Two fins each, because enr starts the delay line and clears the two static counter stages.
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=2
Nenbn enb en vss vss nmos_lvt l=20n nfin=2
Nenrp enr enb vdd vdd pmos_lvt l=20n nfin=2
Nenrn enr enb vss vss nmos_lvt l=20n nfin=2
Cw1 enb vss {0.15f*cspread*wires}
Cw2 enr vss {0.15f*cspread*wires}

* delay en by the code
xfine enr f0 f1 f2 f3 f4 armed nbias vdd vss gate_fine

* drive run
xarmedb armed armedb vdd vss gate_inv
* 4 fins for the 48 gate fins on run, 18 in each demux and 6 in each sampler
Nrunp run armedb vdd vdd pmos_lvt l=20n nfin=4
Nrunn run armedb vss vss nmos_lvt l=20n nfin=4

* decide the window level
* shut is low while armed is high and the count has not reached 16 (24 with bl32).
Nshutp1 shut armed vdd vdd pmos_lvt l=20n nfin=1
Nshutp2 shut q4b shutp vdd pmos_lvt l=20n nfin=1
Nshutp3 shutp qb3 vdd vdd pmos_lvt l=20n nfin=1
Nshutp4 shutp bl32 vdd vdd pmos_lvt l=20n nfin=1
Nshutn1 shut armed shutn1 vss nmos_lvt l=20n nfin=1
Nshutn2 shutn1 q4b vss vss nmos_lvt l=20n nfin=1
Nshutn3 shutn1 qb3 shutn2 vss nmos_lvt l=20n nfin=1
Nshutn4 shutn2 bl32 vss vss nmos_lvt l=20n nfin=1
Cw3 shut vss {0.15f*cspread*wires}
Cw4 shutp vss {0.15f*cspread*wires}
Cw5 shutn1 vss {0.15f*cspread*wires}
Cw6 shutn2 vss {0.15f*cspread*wires}

* open and close the window only while dqs is low
xdqsb dqs dqsb vdd vss gate_inv
Nwinn shut dqsb wm vss nmos_lvt l=20n nfin=1
Nwinp shut dqs wm vdd pmos_lvt l=20n nfin=1
* window is the NOR of wm and enb, 2 fins for the strobe NAND, windowb and the hold
Nwinp1 winp wm vdd vdd pmos_lvt l=20n nfin=2
Nwinp2 window enb winp vdd pmos_lvt l=20n nfin=2
Nwinn1 window wm vss vss nmos_lvt l=20n nfin=2
Nwinn2 window enb vss vss nmos_lvt l=20n nfin=2
Nholdp1 holdp window vdd vdd pmos_lvt l=20n nfin=1
Nholdp2 wm dqsb holdp vdd pmos_lvt l=20n nfin=1
Nholdn2 wm dqs holdn vss nmos_lvt l=20n nfin=1
Nholdn1 holdn window vss vss nmos_lvt l=20n nfin=1
xwindowb window windowb vdd vss gate_inv
Cw7 wm vss {0.15f*cspread*wires}
Cw8 winp vss {0.15f*cspread*wires}
Cw9 window vss {0.15f*cspread*wires}
Cw10 holdp vss {0.15f*cspread*wires}
Cw11 holdn vss {0.15f*cspread*wires}

* gate the strobe
* dqs sits next to the output in the stack, and the stack is doubled to match the single pull-up.
Ngp1 gated dqs vdd vdd pmos_lvt l=20n nfin=2
Ngp2 gated window vdd vdd pmos_lvt l=20n nfin=2
Ngn1 gated dqs gmid vss nmos_lvt l=20n nfin=4
Ngn2 gmid window vss vss nmos_lvt l=20n nfin=4
Cw12 gated vss {0.15f*cspread*wires}
Cw13 gmid vss {0.15f*cspread*wires}

* drive out, 4 fins for the 2-fin dcc input inverter and the first counter stage
Noutp out gated vdd vdd pmos_lvt l=20n nfin=4
Noutn out gated vss vss nmos_lvt l=20n nfin=4

* count falling edges of out
* The three fast stages are dynamic and held cleared while the window is shut. The two slow stages
* keep the stop after the window closes, so they are static and cleared by en only.
xcount0 out gated windowb q0 qb0 vdd vss gate_half
xcount1 q0 qb0 windowb q1 qb1 vdd vss gate_half
xcount2 q1 qb1 windowb q2 qb2 vdd vss gate_half
xcount3 carry carryb enr q3 qb3 vdd vss gate_tff
xcount4 q3 qb3 enr q4 q4b vdd vss gate_tff

* add 8 edges for every high cont seen at counts 4, 12, 20 and so on
* cont is sampled while q2 is low and held while it is high, so the carry into q3 is either
* passed whole or swallowed whole.
Ncontp1 contp q2 vdd vdd pmos_lvt l=20n nfin=1
Ncontp2 pass cont contp vdd pmos_lvt l=20n nfin=1
Ncontn2 pass cont contn vss nmos_lvt l=20n nfin=1
Ncontn1 contn qb2 vss vss nmos_lvt l=20n nfin=1
xcarryb q2 pass carryb vdd vss gate_nand2
xcarry carryb carry vdd vss gate_inv
Cw14 contp vss {0.15f*cspread*wires}
Cw15 contn vss {0.15f*cspread*wires}
Cw16 pass vss {0.15f*cspread*wires}
.ends gate

* inverter, minimum size for single-gate loads
.subckt gate_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1
Nn y a vss vss nmos_lvt l=20n nfin=1
Cw1 y vss {0.15f*cspread*wires}
.ends gate_inv

* two-input nand, minimum size
.subckt gate_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1
Npb y b vdd vdd pmos_lvt l=20n nfin=1
Nna y a mid vss nmos_lvt l=20n nfin=1
Nnb mid b vss vss nmos_lvt l=20n nfin=1
Cw1 y vss {0.15f*cspread*wires}
Cw2 mid vss {0.15f*cspread*wires}
.ends gate_nand2

* fine delay, binary-weighted steps
* Each capacitor is 30 % gate and 70 % ideal capacitance. The gate part grows from ss to ff and the
* ideal part shrinks, so the step stays within a few percent over the corners.
.subckt gate_fine x f0 f1 f2 f3 f4 y nbias vdd vss
xstep0 x d0 f0 nbias vdd vss gate_step ncap=7 cap=0.954f nsw=1
xstep1 d0 d1 f1 nbias vdd vss gate_step ncap=13 cap=2.01f nsw=2
xstep2 d1 d2 f2 nbias vdd vss gate_step ncap=26 cap=4.08f nsw=4
xstep3 d2 d3 f3 nbias vdd vss gate_step ncap=55 cap=8.21f nsw=8
xstep4 d3 y f4 nbias vdd vss gate_step ncap=110 cap=16.5f nsw=16
.ends gate_fine

* one binary step of the fine delay
* While x is low, r is held at vdd. When x rises, a 10 uA mirror from nbias pulls r down, and y rises
* when r crosses the inverter threshold. With f high the capacitor hangs on r through a pass gate
* and adds its share of the delay. With f low it is parked at vdd. Both settings start and end the
* ramp with the same current, so the steps add without interaction, and the capacitor sits at vdd
* in either setting while x is low, so a code change then moves no charge.
.subckt gate_step x y f nbias vdd vss ncap=8 cap=1f nsw=1
* 2 fins hold r high against the mirror and recharge the largest capacitor within 0.5 ns
Npre r x vdd vdd pmos_lvt l=20n nfin=2
Nrun r x mid vss nmos_lvt l=20n nfin=2
* 2 fins on the 5 uA a fin of the bias diode
Nsink mid nbias vss vss nmos_lvt l=20n nfin=2

* switch the capacitor
xfb f fb vdd vss gate_inv
* pass gate scaled with the capacitor, so its RC is the same in every step
Npassn r f top vss nmos_lvt l=20n nfin={nsw}
Npassp r fb top vdd pmos_lvt l=20n nfin={nsw}
Npark top f vdd vdd pmos_lvt l=20n nfin=1
Ncap vss top vss vss nmos_lvt l=20n nfin={ncap}
Cstep top vss {cap*cspread}

* detect the crossing
Ndetp y r vdd vdd pmos_lvt l=20n nfin=1
Ndetn y r vss vss nmos_lvt l=20n nfin=1
* pull r down once y rises, so the next step gets a sharp edge
Nsnap r y vss vss nmos_lvt l=20n nfin=1
Cw1 r vss {0.15f*cspread*wires}
Cw2 mid vss {0.15f*cspread*wires}
Cw3 top vss {0.15f*cspread*wires}
Cw4 y vss {0.15f*cspread*wires}
.ends gate_step

* dynamic toggle stage on the falling edge of c, held cleared while clear is high
* Used only where c toggles at least every 2 T while the window is open.
.subckt gate_half c cb clear q qb vdd vss
* master, open while c is high
Nmn qb c m vss nmos_lvt l=20n nfin=1
Nmp qb cb m vdd pmos_lvt l=20n nfin=1
Nclear m clear vss vss nmos_lvt l=20n nfin=1
Nmbp mb m vdd vdd pmos_lvt l=20n nfin=1
Nmbn mb m vss vss nmos_lvt l=20n nfin=1

* slave, open while c is low
Nsn mb cb s vss nmos_lvt l=20n nfin=1
Nsp mb c s vdd pmos_lvt l=20n nfin=1
Nqp q s vdd vdd pmos_lvt l=20n nfin=1
Nqn q s vss vss nmos_lvt l=20n nfin=1
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=1
Nqbn qb q vss vss nmos_lvt l=20n nfin=1
Cw1 m vss {0.15f*cspread*wires}
Cw2 mb vss {0.15f*cspread*wires}
Cw3 s vss {0.15f*cspread*wires}
Cw4 q vss {0.15f*cspread*wires}
Cw5 qb vss {0.15f*cspread*wires}
.ends gate_half

* static toggle stage on the falling edge of c, cleared while clrn is low, minimum size
.subckt gate_tff c cb clrn q qb vdd vss
* master, open while c is high
Nmn qb c m vss nmos_lvt l=20n nfin=1
Nmp qb cb m vdd pmos_lvt l=20n nfin=1
xmb m clrn mb vdd vss gate_nand2
Nmfp1 mfp mb vdd vdd pmos_lvt l=20n nfin=1
Nmfp2 m c mfp vdd pmos_lvt l=20n nfin=1
Nmfn2 m cb mfn vss nmos_lvt l=20n nfin=1
Nmfn1 mfn mb vss vss nmos_lvt l=20n nfin=1

* slave, open while c is low, its node is qb
Nsn mb cb qb vss nmos_lvt l=20n nfin=1
Nsp mb c qb vdd pmos_lvt l=20n nfin=1
Nqp q qb vdd vdd pmos_lvt l=20n nfin=1
Nqn q qb vss vss nmos_lvt l=20n nfin=1
Nsfp1 sfp q vdd vdd pmos_lvt l=20n nfin=1
Nsfp2 qb cb sfp vdd pmos_lvt l=20n nfin=1
Nsfn2 qb c sfn vss nmos_lvt l=20n nfin=1
Nsfn1 sfn q vss vss nmos_lvt l=20n nfin=1
Cw1 m vss {0.15f*cspread*wires}
Cw2 mfp vss {0.15f*cspread*wires}
Cw3 mfn vss {0.15f*cspread*wires}
Cw4 qb vss {0.15f*cspread*wires}
Cw5 q vss {0.15f*cspread*wires}
Cw6 sfp vss {0.15f*cspread*wires}
Cw7 sfn vss {0.15f*cspread*wires}
.ends gate_tff
