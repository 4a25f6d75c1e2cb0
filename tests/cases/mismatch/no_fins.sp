* a transistor without a fin count
.subckt top a b vss
Nin a b vss vss nmos_lvt l=20n
.ends top
