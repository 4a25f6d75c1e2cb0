* the same pair with an unrelated device added ahead of the others
.subckt half in out tail vss fins=4
Nin out in tail vss nmos_lvt l=20n nfin={fins}
Rload out vss {10k*rspread}
.ends half

.subckt pair inp inn outp outn vss
Nextra extra inp vss vss pmos_lvt l=20n nfin=2
Ntail tail inp vss vss nmos_lvt l=20n nfin=8
xleft inp outp tail vss half fins=16
xright inn outn tail vss half
Cw1 tail vss {0.15f*cspread*wires}
.ends pair
