* term
.subckt term pad en vss
* 50 ohm leg, series resistor plus switch
* The switch is wide so that its on resistance stays near 8 ohm at ss and the leg near 50 ohm.
Rterm pad mid {42*rspread}
Nsw mid en vss vss nmos_lvt l=20n nfin=192
Cw1 mid vss {0.15f*cspread*wires}
.ends term
