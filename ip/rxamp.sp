* rxamp
.subckt rxamp pad vref cal outp outn nbias vdd vss
* invert cal, 2 fins as it only holds switch gates
Ncalbn calb cal vss vss nmos_lvt l=20n nfin=2
Ncalbp calb cal vdd vdd pmos_lvt l=20n nfin=2
Cw1 calb vss {0.15f*cspread*wires}

* pass pad to the gate while cal is low, 8 fins for about 1 kOhm and a gate pole near 50 GHz
Nsern pad calb gate vss nmos_lvt l=20n nfin=8
Nserp pad cal gate vdd pmos_lvt l=20n nfin=8

* tie the gate to vref while cal is high, 4 fins as it carries no signal
* The pad node itself is never tied to vref, because the switch would fight the 50 Ohm termination.
Nshn gate cal vref vss nmos_lvt l=20n nfin=4
Nshp gate calb vref vdd pmos_lvt l=20n nfin=4
Cw2 gate vss {0.15f*cspread*wires}

* copy nbias into a PMOS rail at the reference density
Npbn pbl nbias vss vss nmos_lvt l=20n nfin=4
Npbp pbl pbl vdd vdd pmos_lvt l=20n nfin=4
Cw3 pbl vss {0.15f*cspread*wires}

* PMOS tail, 100 fins for about 430 uA at tt
Ntailp tailp pbl vdd vdd pmos_lvt l=20n nfin=100
Cw4 tailp vss {0.15f*cspread*wires}

* PMOS pair for the long mode, 96 fins for offset and a low drain-source saturation voltage
Ninpp fa gate tailp vdd pmos_lvt l=20n nfin=96
Ninpr fb vref tailp vdd pmos_lvt l=20n nfin=96
Cw5 fa vss {0.15f*cspread*wires}
Cw6 fb vss {0.15f*cspread*wires}

* fold the PMOS pair currents onto the opposite outputs
* The mirrors run at 1 uA a fin so that fa and fb sit low enough to keep the PMOS pair saturated with
* a 0.15 V input at ss. The 100 Ohm degeneration halves their share of the offset.
Nfda fa fa sda vss nmos_lvt l=20n nfin=192
Nfma outp fa sma vss nmos_lvt l=20n nfin=192
Nfdb fb fb sdb vss nmos_lvt l=20n nfin=192
Nfmb outn fb smb vss nmos_lvt l=20n nfin=192
Rsda sda vss {100*rspread}
Rsma sma vss {100*rspread}
Rsdb sdb vss {100*rspread}
Rsmb smb vss {100*rspread}
Cw7 sda vss {0.15f*cspread*wires}
Cw8 sma vss {0.15f*cspread*wires}
Cw9 sdb vss {0.15f*cspread*wires}
Cw10 smb vss {0.15f*cspread*wires}

* hand the tail to the NMOS pair above vsw (0.39 vdd)
* vsw lies between the long-mode and short-mode vref, so each mode runs mainly on the pair that has headroom.
Rswu vdd vsw {43k*rspread}
Rswd vsw vss {27k*rspread}
Csw vsw vss {50f*cspread}
Cw11 vsw vss {0.15f*cspread*wires}
Nsw tsw vsw tailp vdd pmos_lvt l=20n nfin=64
Cw12 tsw vss {0.15f*cspread*wires}

* mirror the switched current 1:1 into the NMOS tail
Nswd tsw tsw vss vss nmos_lvt l=20n nfin=32
Ntailn tailn tsw vss vss nmos_lvt l=20n nfin=32
Cw13 tailn vss {0.15f*cspread*wires}

* NMOS pair for the short mode, 32 fins for offset
Ninnp outn gate tailn vss nmos_lvt l=20n nfin=32
Ninnr outp vref tailn vss nmos_lvt l=20n nfin=32

* load the outputs, gates on the sensed common mode
* The PMOS loads act as diodes to the common mode only, so it stays near 0.42 V whichever pair
* carries the current. The 80 fins set that level, and the 3 kOhm to vdd takes part of the current to
* cut the loads' share of the offset.
Nlup outp cmx vdd vdd pmos_lvt l=20n nfin=80
Nlun outn cmx vdd vdd pmos_lvt l=20n nfin=80
Rvp outp vdd {3k*rspread}
Rvn outn vdd {3k*rspread}
Rcmp outp cmx {3k*rspread}
Rcmn outn cmx {3k*rspread}
Cw14 cmx vss {0.15f*cspread*wires}
Cw15 outp vss {0.15f*cspread*wires}
Cw16 outn vss {0.15f*cspread*wires}
.ends rxamp
