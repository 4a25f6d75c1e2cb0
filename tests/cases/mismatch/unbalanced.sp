* a resistor value with an open brace
.subckt top a b vss
Ra a b {10k*rspread
.ends top
