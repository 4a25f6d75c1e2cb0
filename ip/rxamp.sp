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

* load the outputs
* For differential signals the PMOS loads are current sources and the resistors set the gain. Their
* shared gate comes from the common-mode loop, and the 3k to vdd takes part of the current to cut the
* loads' share of the offset.
Nlup outp lg vdd vdd pmos_lvt l=20n nfin=80
Nlun outn lg vdd vdd pmos_lvt l=20n nfin=80
Rvp outp vdd {3k*rspread}
Rvn outn vdd {3k*rspread}
Rcmp outp cmx {3k*rspread}
Rcmn outn cmx {3k*rspread}
Cw14 cmx vss {0.15f*cspread*wires}
Cw15 outp vss {0.15f*cspread*wires}
Cw16 outn vss {0.15f*cspread*wires}

* common-mode reference at 0.63 vdd
Rcru vdd vcmr {37k*rspread}
Rcrd vcmr vss {63k*rspread}
Ccr vcmr vss {50f*cspread}
Cw17 vcmr vss {0.15f*cspread*wires}

* common-mode amplifier on the load gates
* cmx above vcmr raises lg and so lowers the load current. The 7-fin mirror runs at the loads'
* current density, so lg balances near its needed level with cmx at vcmr.
* The amplifier alone takes about a nanosecond, too slow for the sampler kickback and trim currents
* that change within a strobe period. The 60 fF from cmx to lg lets the loads answer at once, as
* diodes would, and the amplifier only restores the level.
Ncmt cmt nbias vss vss nmos_lvt l=20n nfin=4
Ncma cma cmx cmt vss nmos_lvt l=20n nfin=8
Ncmb lg vcmr cmt vss nmos_lvt l=20n nfin=8
Ncmpa cma cma vdd vdd pmos_lvt l=20n nfin=7
Ncmpb lg cma vdd vdd pmos_lvt l=20n nfin=7
Ccmf cmx lg {60f*cspread}
Cw18 cmt vss {0.15f*cspread*wires}
Cw19 cma vss {0.15f*cspread*wires}
Cw20 lg vss {0.15f*cspread*wires}
.ends rxamp
