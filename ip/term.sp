* term
.subckt term pad en vss
* 50 ohm leg, series resistor plus switch
* The switch carries about 6.6 kohm a fin at these levels (tt), so 560 fins give 12 ohm.
Rterm pad mid {38*rspread}
Nsw mid en vss vss nmos_lvt l=20n nfin=560
Cw1 mid vss {0.15f*cspread*wires}
.ends term
