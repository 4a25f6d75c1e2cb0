* an instance with one node too few
.subckt half in out tail vss
Nin out in tail vss nmos_lvt l=20n nfin=4
.ends half
.subckt top a b vss
x1 a b vss half
.ends top
