* dutydet
.subckt dutydet ck ckb clk chop up vdd vss
* two-pole filters on CK and CKB, about 2 ns a pole at tt
* The second resistor is ten times the first so that it barely loads the first pole.
R1a ck fa1 {10k*rspread}
C1a fa1 vss {200f*cspread}
R2a fa1 fa {100k*rspread}
C2a fa vss {20f*cspread}
R1b ckb fb1 {10k*rspread}
C1b fb1 vss {200f*cspread}
R2b fb1 fb {100k*rspread}
C2b fb vss {20f*cspread}
Cwf1 fa1 vss {0.15f*cspread*wires}
Cwf2 fa vss {0.15f*cspread*wires}
Cwf3 fb1 vss {0.15f*cspread*wires}
Cwf4 fb vss {0.15f*cspread*wires}

* chop swap, transmission gates
Ncn chopb chop vss vss nmos_lvt l=20n nfin=1
Ncp chopb chop vdd vdd pmos_lvt l=20n nfin=1
Nsb1 fb chopb inp vss nmos_lvt l=20n nfin=2
Nsb1p fb chop inp vdd pmos_lvt l=20n nfin=2
Nsa1 fa chopb inn vss nmos_lvt l=20n nfin=2
Nsa1p fa chop inn vdd pmos_lvt l=20n nfin=2
Nsa2 fa chop inp vss nmos_lvt l=20n nfin=2
Nsa2p fa chopb inp vdd pmos_lvt l=20n nfin=2
Nsb2 fb chop inn vss nmos_lvt l=20n nfin=2
Nsb2p fb chopb inn vdd pmos_lvt l=20n nfin=2
Cw1 chopb vss {0.15f*cspread*wires}
Cw2 inp vss {0.15f*cspread*wires}
Cw3 inn vss {0.15f*cspread*wires}

* StrongARM comparator, decides on the rising edge of clk
* op falls when inp is above inn, so with chop low up is set when CKB averages above CK.
Nt tail clk vss vss nmos_lvt l=20n nfin=8
N1 dn inn tail vss nmos_lvt l=20n nfin=8
N2 dp inp tail vss nmos_lvt l=20n nfin=8
N3 on op dn vss nmos_lvt l=20n nfin=4
N4 op on dp vss nmos_lvt l=20n nfin=4
N5 on op vdd vdd pmos_lvt l=20n nfin=4
N6 op on vdd vdd pmos_lvt l=20n nfin=4
N7 on clk vdd vdd pmos_lvt l=20n nfin=2
N8 op clk vdd vdd pmos_lvt l=20n nfin=2
N9 dn clk vdd vdd pmos_lvt l=20n nfin=1
N10 dp clk vdd vdd pmos_lvt l=20n nfin=1
Cw4 tail vss {0.15f*cspread*wires}
Cw5 dn vss {0.15f*cspread*wires}
Cw6 dp vss {0.15f*cspread*wires}
Cw7 on vss {0.15f*cspread*wires}
Cw8 op vss {0.15f*cspread*wires}

* NAND latch holds the decision through precharge
Nl1a up op l1 vss nmos_lvt l=20n nfin=2
Nl1b l1 dnb vss vss nmos_lvt l=20n nfin=2
Nl1c up op vdd vdd pmos_lvt l=20n nfin=1
Nl1d up dnb vdd vdd pmos_lvt l=20n nfin=1
Nl2a dnb on l2 vss nmos_lvt l=20n nfin=2
Nl2b l2 up vss vss nmos_lvt l=20n nfin=2
Nl2c dnb on vdd vdd pmos_lvt l=20n nfin=1
Nl2d dnb up vdd vdd pmos_lvt l=20n nfin=1
Cw9 l1 vss {0.15f*cspread*wires}
Cw10 l2 vss {0.15f*cspread*wires}
Cw11 dnb vss {0.15f*cspread*wires}
.ends dutydet
