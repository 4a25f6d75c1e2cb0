* drv40
.subckt drv40 din oe pad vddq vss
* input buffers
Nbn1 dinb din vss vss nmos_lvt l=20n nfin=2
Nbp1 dinb din vddq vddq pmos_lvt l=20n nfin=3
Nbn2 dbuf dinb vss vss nmos_lvt l=20n nfin=4
Nbp2 dbuf dinb vddq vddq pmos_lvt l=20n nfin=6
Non oeb oe vss vss nmos_lvt l=20n nfin=2
Nop oeb oe vddq vddq pmos_lvt l=20n nfin=3
Cw1 dinb vss {0.15f*cspread*wires}
Cw2 dbuf vss {0.15f*cspread*wires}
Cw3 oeb vss {0.15f*cspread*wires}

* pull-up path, NAND of data and enable
Nun1 pu0 dbuf un vss nmos_lvt l=20n nfin=8
Nun2 un oe vss vss nmos_lvt l=20n nfin=8
Nup1 pu0 dbuf vddq vddq pmos_lvt l=20n nfin=6
Nup2 pu0 oe vddq vddq pmos_lvt l=20n nfin=6
Nui1n pu1 pu0 vss vss nmos_lvt l=20n nfin=12
Nui1p pu1 pu0 vddq vddq pmos_lvt l=20n nfin=16
Nui2n pg pu1 vss vss nmos_lvt l=20n nfin=40
Nui2p pg pu1 vddq vddq pmos_lvt l=20n nfin=48
Cw4 pu0 vss {0.15f*cspread*wires}
Cw5 un vss {0.15f*cspread*wires}
Cw6 pu1 vss {0.15f*cspread*wires}
Cw7 pg vss {0.15f*cspread*wires}

* pull-down path, NOR of data and disable
Ndn1 pd0 dbuf vss vss nmos_lvt l=20n nfin=4
Ndn2 pd0 oeb vss vss nmos_lvt l=20n nfin=4
Ndp1 pd0 dbuf dp vddq pmos_lvt l=20n nfin=12
Ndp2 dp oeb vddq vddq pmos_lvt l=20n nfin=12
Ndi1n pd1 pd0 vss vss nmos_lvt l=20n nfin=12
Ndi1p pd1 pd0 vddq vddq pmos_lvt l=20n nfin=16
Ndi2n ng pd1 vss vss nmos_lvt l=20n nfin=40
Ndi2p ng pd1 vddq vddq pmos_lvt l=20n nfin=48
Cw8 pd0 vss {0.15f*cspread*wires}
Cw9 dp vss {0.15f*cspread*wires}
Cw10 pd1 vss {0.15f*cspread*wires}
Cw11 ng vss {0.15f*cspread*wires}

* output legs, 30 ohm device plus 10 ohm series resistor at mid-swing (tt)
* At 0.35 V and tt the PMOS carries about 10.1 kohm a fin and the NMOS about 7.8 kohm a fin
* (drv40_tb, 40.7 and 40.6 ohm a leg less the 10 ohm), so 328 and 256 fins give about 30.7 ohm.
Nout_p up pg vddq vddq pmos_lvt l=20n nfin=328
Nout_n dn ng vss vss nmos_lvt l=20n nfin=256
Rup up pad {10*rspread}
Rdn dn pad {10*rspread}
Cw12 up vss {0.15f*cspread*wires}
Cw13 dn vss {0.15f*cspread*wires}
.ends drv40
