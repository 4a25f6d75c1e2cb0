termination leg resistance
.include header.spice
.include cells.spice
vd vdd 0 {vdd}
vp pad 0 0.4
xt pad en 0 term
ve en 0 {vdd}
.control
op
print 0.4/(-i(vp))
.endc
.end
