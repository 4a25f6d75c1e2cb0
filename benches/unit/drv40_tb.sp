drv40 output resistance and edges
.include header.spice
.include cells.spice
vq vddq 0 {vdd}
vd vdd 0 {vdd}
voe oe 0 {vdd}
vin dsrc 0 pulse(0 {vdd} 100p 15p 15p 400p 1n)
rin dsrc din 50
x1 din oe pad vddq 0 drv40
xp pad vddq 0 pad
vprobe pad probe 0
vmid probe 0 {vdd/2}
.tran 1p 1.2n 0 1p
.meas tran iup avg i(vmid) from=400p to=450p
.meas tran idn avg i(vmid) from=900p to=1000p
.meas tran rup_ohm param='(vdd/2)/abs(iup)'
.meas tran rdn_ohm param='(vdd/2)/abs(idn)'
.end
