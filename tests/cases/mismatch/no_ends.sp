* a subcircuit that never ends
.subckt top a b vss
Ra a b 10k
