dly unit testbench
.include header.spice
.include cells.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vdly vddl 0 {vdd}
Vss vss 0 0
* reference current: a bandgap voltage over an IP resistor, so it follows 1/rspread
Iref vdd iref {20u/rspread}
xbias iref nbias pbias vdd vss bias

* strobe bursts through a kit inverter pair
* Each code gets two periods with 15 ps edges, and the strobe then stays low while the code changes,
* as the logic writes dly with the gate closed. A first burst at the starting code is not measured.
Vsrc src 0 pwl(0p 0 200.0p 0 215.0p {vdd} 283.3p {vdd} 298.3p 0 366.7p 0 381.7p {vdd} 450.0p {vdd} 465.0p 0 1000.0p 0 1015.0p {vdd} 1083.3p {vdd} 1098.3p 0 1166.7p 0 1181.7p {vdd} 1250.0p {vdd} 1265.0p 0 1950.0p 0 1965.0p {vdd} 2033.3p {vdd} 2048.3p 0 2116.7p 0 2131.7p {vdd} 2200.0p {vdd} 2215.0p 0 2900.0p 0 2915.0p {vdd} 2983.3p {vdd} 2998.3p 0 3066.7p 0 3081.7p {vdd} 3150.0p {vdd} 3165.0p 0 3850.0p 0 3865.0p {vdd} 3933.3p {vdd} 3948.3p 0 4016.7p 0 4031.7p {vdd} 4100.0p {vdd} 4115.0p 0 4800.0p 0 4815.0p {vdd} 4883.3p {vdd} 4898.3p 0 4966.7p 0 4981.7p {vdd} 5050.0p {vdd} 5065.0p 0 5750.0p 0 5765.0p {vdd} 5833.3p {vdd} 5848.3p 0 5916.7p 0 5931.7p {vdd} 6000.0p {vdd} 6015.0p 0 6700.0p 0 6715.0p {vdd} 6783.3p {vdd} 6798.3p 0 6866.7p 0 6881.7p {vdd} 6950.0p {vdd} 6965.0p 0 7650.0p 0 7665.0p {vdd} 7733.3p {vdd} 7748.3p 0 7816.7p 0 7831.7p {vdd} 7900.0p {vdd} 7915.0p 0 8600.0p 0 8615.0p {vdd} 8683.3p {vdd} 8698.3p 0 8766.7p 0 8781.7p {vdd} 8850.0p {vdd} 8865.0p 0 9550.0p 0 9565.0p {vdd} 9633.3p {vdd} 9648.3p 0 9716.7p 0 9731.7p {vdd} 9800.0p {vdd} 9815.0p 0 10500.0p 0 10515.0p {vdd} 10583.3p {vdd} 10598.3p 0 10666.7p 0 10681.7p {vdd} 10750.0p {vdd} 10765.0p 0 11450.0p 0 11465.0p {vdd} 11533.3p {vdd} 11548.3p 0 11616.7p 0 11631.7p {vdd} 11700.0p {vdd} 11715.0p 0 12400.0p 0 12415.0p {vdd} 12483.3p {vdd} 12498.3p 0 12566.7p 0 12581.7p {vdd} 12650.0p {vdd} 12665.0p 0 13350.0p 0 13365.0p {vdd} 13433.3p {vdd} 13448.3p 0 13516.7p 0 13531.7p {vdd} 13600.0p {vdd} 13615.0p 0 14300.0p 0 14315.0p {vdd} 14383.3p {vdd} 14398.3p 0 14466.7p 0 14481.7p {vdd} 14550.0p {vdd} 14565.0p 0 15250.0p 0 15265.0p {vdd} 15333.3p {vdd} 15348.3p 0 15416.7p 0 15431.7p {vdd} 15500.0p {vdd} 15515.0p 0 16200.0p 0 16215.0p {vdd} 16283.3p {vdd} 16298.3p 0 16366.7p 0 16381.7p {vdd} 16450.0p {vdd} 16465.0p 0 17150.0p 0 17165.0p {vdd} 17233.3p {vdd} 17248.3p 0 17316.7p 0 17331.7p {vdd} 17400.0p {vdd} 17415.0p 0 18100.0p 0 18115.0p {vdd} 18183.3p {vdd} 18198.3p 0 18266.7p 0 18281.7p {vdd} 18350.0p {vdd} 18365.0p 0 19050.0p 0 19065.0p {vdd} 19133.3p {vdd} 19148.3p 0 19216.7p 0 19231.7p {vdd} 19300.0p {vdd} 19315.0p 0 20000.0p 0 20015.0p {vdd} 20083.3p {vdd} 20098.3p 0 20166.7p 0 20181.7p {vdd} 20250.0p {vdd} 20265.0p 0 20950.0p 0 20965.0p {vdd} 21033.3p {vdd} 21048.3p 0 21116.7p 0 21131.7p {vdd} 21200.0p {vdd} 21215.0p 0 21900.0p 0 21915.0p {vdd} 21983.3p {vdd} 21998.3p 0 22066.7p 0 22081.7p {vdd} 22150.0p {vdd} 22165.0p 0 22850.0p 0 22865.0p {vdd} 22933.3p {vdd} 22948.3p 0 23016.7p 0 23031.7p {vdd} 23100.0p {vdd} 23115.0p 0 23800.0p 0 23815.0p {vdd} 23883.3p {vdd} 23898.3p 0 23966.7p 0 23981.7p {vdd} 24050.0p {vdd} 24065.0p 0 24750.0p 0 24765.0p {vdd} 24833.3p {vdd} 24848.3p 0 24916.7p 0 24931.7p {vdd} 25000.0p {vdd} 25015.0p 0 25700.0p 0 25715.0p {vdd} 25783.3p {vdd} 25798.3p 0 25866.7p 0 25881.7p {vdd} 25950.0p {vdd} 25965.0p 0 26650.0p 0 26665.0p {vdd} 26733.3p {vdd} 26748.3p 0 26816.7p 0 26831.7p {vdd} 26900.0p {vdd} 26915.0p 0 27600.0p 0 27615.0p {vdd} 27683.3p {vdd} 27698.3p 0 27766.7p 0 27781.7p {vdd} 27850.0p {vdd} 27865.0p 0 28550.0p 0 28565.0p {vdd} 28633.3p {vdd} 28648.3p 0 28716.7p 0 28731.7p {vdd} 28800.0p {vdd} 28815.0p 0 29500.0p 0 29515.0p {vdd} 29583.3p {vdd} 29598.3p 0 29666.7p 0 29681.7p {vdd} 29750.0p {vdd} 29765.0p 0 30450.0p 0 30465.0p {vdd} 30533.3p {vdd} 30548.3p 0 30616.7p 0 30631.7p {vdd} 30700.0p {vdd} 30715.0p 0 31400.0p 0 31415.0p {vdd} 31483.3p {vdd} 31498.3p 0 31566.7p 0 31581.7p {vdd} 31650.0p {vdd} 31665.0p 0 32350.0p 0 32365.0p {vdd} 32433.3p {vdd} 32448.3p 0 32516.7p 0 32531.7p {vdd} 32600.0p {vdd} 32615.0p 0 33300.0p 0 33315.0p {vdd} 33383.3p {vdd} 33398.3p 0 33466.7p 0 33481.7p {vdd} 33550.0p {vdd} 33565.0p 0 34250.0p 0 34265.0p {vdd} 34333.3p {vdd} 34348.3p 0 34416.7p 0 34431.7p {vdd} 34500.0p {vdd} 34515.0p 0 35200.0p 0 35215.0p {vdd} 35283.3p {vdd} 35298.3p 0 35366.7p 0 35381.7p {vdd} 35450.0p {vdd} 35465.0p 0 36150.0p 0 36165.0p {vdd} 36233.3p {vdd} 36248.3p 0 36316.7p 0 36331.7p {vdd} 36400.0p {vdd} 36415.0p 0 37100.0p 0 37115.0p {vdd} 37183.3p {vdd} 37198.3p 0 37266.7p 0 37281.7p {vdd} 37350.0p {vdd} 37365.0p 0 38050.0p 0 38065.0p {vdd} 38133.3p {vdd} 38148.3p 0 38216.7p 0 38231.7p {vdd} 38300.0p {vdd} 38315.0p 0 39000.0p 0 39015.0p {vdd} 39083.3p {vdd} 39098.3p 0 39166.7p 0 39181.7p {vdd} 39250.0p {vdd} 39265.0p 0 39950.0p 0 39965.0p {vdd} 40033.3p {vdd} 40048.3p 0 40116.7p 0 40131.7p {vdd} 40200.0p {vdd} 40215.0p 0 40900.0p 0 40915.0p {vdd} 40983.3p {vdd} 40998.3p 0 41066.7p 0 41081.7p {vdd} 41150.0p {vdd} 41165.0p 0 41850.0p 0 41865.0p {vdd} 41933.3p {vdd} 41948.3p 0 42016.7p 0 42031.7p {vdd} 42100.0p {vdd} 42115.0p 0)
Nd1n srcb src vss vss nmos_lvt l=20n nfin=4
Nd1p srcb src vdd vdd pmos_lvt l=20n nfin=4
Nd2n in srcb vss vss nmos_lvt l=20n nfin=4
Nd2p in srcb vdd vdd pmos_lvt l=20n nfin=4
Cw1 srcb vss {0.15f*cspread*wires}
Cw2 in vss {0.15f*cspread*wires}

* code pins, inverted PWL levels through kit inverters
* Each code changes 200 ps before its burst, after the last edge of the burst before has left out.
Vpc0 pc0 0 pwl(0p {vdd} 4600.0p {vdd} 4620.0p 0 8400.0p 0 8420.0p {vdd} 12200.0p {vdd} 12220.0p 0 27400.0p 0 27420.0p {vdd} 31200.0p {vdd} 31220.0p 0 35000.0p 0 35020.0p {vdd} 38800.0p {vdd} 38820.0p 0)
Vpc1 pc1 0 pwl(0p {vdd} 8400.0p {vdd} 8420.0p 0 27400.0p 0 27420.0p {vdd} 35000.0p {vdd} 35020.0p 0)
Vpc2 pc2 0 pwl(0p {vdd} 27400.0p {vdd} 27420.0p 0)
Vpf0 pf0 0 pwl(0p {vdd} 1750.0p {vdd} 1770.0p 0 2700.0p 0 2720.0p {vdd} 3650.0p {vdd} 3670.0p 0 4600.0p 0 4620.0p {vdd} 5550.0p {vdd} 5570.0p 0 6500.0p 0 6520.0p {vdd} 7450.0p {vdd} 7470.0p 0 8400.0p 0 8420.0p {vdd} 9350.0p {vdd} 9370.0p 0 10300.0p 0 10320.0p {vdd} 11250.0p {vdd} 11270.0p 0 12200.0p 0 12220.0p {vdd} 13150.0p {vdd} 13170.0p 0 14100.0p 0 14120.0p {vdd} 15050.0p {vdd} 15070.0p 0 16000.0p 0 16020.0p {vdd} 16950.0p {vdd} 16970.0p 0 17900.0p 0 17920.0p {vdd} 18850.0p {vdd} 18870.0p 0 19800.0p 0 19820.0p {vdd} 20750.0p {vdd} 20770.0p 0 21700.0p 0 21720.0p {vdd} 22650.0p {vdd} 22670.0p 0 24550.0p 0 24570.0p {vdd} 26450.0p {vdd} 26470.0p 0 27400.0p 0 27420.0p {vdd} 28350.0p {vdd} 28370.0p 0 29300.0p 0 29320.0p {vdd} 30250.0p {vdd} 30270.0p 0 31200.0p 0 31220.0p {vdd} 32150.0p {vdd} 32170.0p 0 33100.0p 0 33120.0p {vdd} 34050.0p {vdd} 34070.0p 0 35000.0p 0 35020.0p {vdd} 35950.0p {vdd} 35970.0p 0 36900.0p 0 36920.0p {vdd} 37850.0p {vdd} 37870.0p 0 38800.0p 0 38820.0p {vdd} 39750.0p {vdd} 39770.0p 0 40700.0p 0 40720.0p {vdd} 41650.0p {vdd} 41670.0p 0)
Vpf1 pf1 0 pwl(0p {vdd} 2700.0p {vdd} 2720.0p 0 4600.0p 0 4620.0p {vdd} 6500.0p {vdd} 6520.0p 0 8400.0p 0 8420.0p {vdd} 10300.0p {vdd} 10320.0p 0 12200.0p 0 12220.0p {vdd} 14100.0p {vdd} 14120.0p 0 16000.0p 0 16020.0p {vdd} 16950.0p {vdd} 16970.0p 0 17900.0p 0 17920.0p {vdd} 18850.0p {vdd} 18870.0p 0 19800.0p 0 19820.0p {vdd} 20750.0p {vdd} 20770.0p 0 21700.0p 0 21720.0p {vdd} 23600.0p {vdd} 23620.0p 0 24550.0p 0 24570.0p {vdd} 25500.0p {vdd} 25520.0p 0 27400.0p 0 27420.0p {vdd} 29300.0p {vdd} 29320.0p 0 31200.0p 0 31220.0p {vdd} 33100.0p {vdd} 33120.0p 0 35000.0p 0 35020.0p {vdd} 36900.0p {vdd} 36920.0p 0 38800.0p 0 38820.0p {vdd} 40700.0p {vdd} 40720.0p 0)
Vpf2 pf2 0 pwl(0p {vdd} 2700.0p {vdd} 2720.0p 0 4600.0p 0 4620.0p {vdd} 6500.0p {vdd} 6520.0p 0 8400.0p 0 8420.0p {vdd} 10300.0p {vdd} 10320.0p 0 12200.0p 0 12220.0p {vdd} 16000.0p {vdd} 16020.0p 0 17900.0p 0 17920.0p {vdd} 18850.0p {vdd} 18870.0p 0 19800.0p 0 19820.0p {vdd} 20750.0p {vdd} 20770.0p 0 21700.0p 0 21720.0p {vdd} 23600.0p {vdd} 23620.0p 0 24550.0p 0 24570.0p {vdd} 25500.0p {vdd} 25520.0p 0 27400.0p 0 27420.0p {vdd} 29300.0p {vdd} 29320.0p 0 31200.0p 0 31220.0p {vdd} 33100.0p {vdd} 33120.0p 0 35000.0p 0 35020.0p {vdd} 36900.0p {vdd} 36920.0p 0 38800.0p 0 38820.0p {vdd} 40700.0p {vdd} 40720.0p 0)
Vpf3 pf3 0 pwl(0p {vdd} 2700.0p {vdd} 2720.0p 0 4600.0p 0 4620.0p {vdd} 6500.0p {vdd} 6520.0p 0 8400.0p 0 8420.0p {vdd} 10300.0p {vdd} 10320.0p 0 12200.0p 0 12220.0p {vdd} 17900.0p {vdd} 17920.0p 0 19800.0p 0 19820.0p {vdd} 20750.0p {vdd} 20770.0p 0 21700.0p 0 21720.0p {vdd} 23600.0p {vdd} 23620.0p 0 24550.0p 0 24570.0p {vdd} 25500.0p {vdd} 25520.0p 0 27400.0p 0 27420.0p {vdd} 29300.0p {vdd} 29320.0p 0 31200.0p 0 31220.0p {vdd} 33100.0p {vdd} 33120.0p 0 35000.0p 0 35020.0p {vdd} 36900.0p {vdd} 36920.0p 0 38800.0p 0 38820.0p {vdd} 40700.0p {vdd} 40720.0p 0)
Vpf4 pf4 0 pwl(0p {vdd} 2700.0p {vdd} 2720.0p 0 4600.0p 0 4620.0p {vdd} 6500.0p {vdd} 6520.0p 0 8400.0p 0 8420.0p {vdd} 10300.0p {vdd} 10320.0p 0 12200.0p 0 12220.0p {vdd} 19800.0p {vdd} 19820.0p 0 21700.0p 0 21720.0p {vdd} 24550.0p {vdd} 24570.0p 0 27400.0p 0 27420.0p {vdd} 29300.0p {vdd} 29320.0p 0 31200.0p 0 31220.0p {vdd} 33100.0p {vdd} 33120.0p 0 35000.0p 0 35020.0p {vdd} 36900.0p {vdd} 36920.0p 0 38800.0p 0 38820.0p {vdd} 40700.0p {vdd} 40720.0p 0)
Vpf5 pf5 0 pwl(0p {vdd} 2700.0p {vdd} 2720.0p 0 4600.0p 0 4620.0p {vdd} 6500.0p {vdd} 6520.0p 0 8400.0p 0 8420.0p {vdd} 10300.0p {vdd} 10320.0p 0 12200.0p 0 12220.0p {vdd} 21700.0p {vdd} 21720.0p 0 27400.0p 0 27420.0p {vdd} 29300.0p {vdd} 29320.0p 0 31200.0p 0 31220.0p {vdd} 33100.0p {vdd} 33120.0p 0 35000.0p 0 35020.0p {vdd} 36900.0p {vdd} 36920.0p 0 38800.0p 0 38820.0p {vdd} 40700.0p {vdd} 40720.0p 0)
Nc0n c0 pc0 vss vss nmos_lvt l=20n nfin=1
Nc0p c0 pc0 vdd vdd pmos_lvt l=20n nfin=1
Nc1n c1 pc1 vss vss nmos_lvt l=20n nfin=1
Nc1p c1 pc1 vdd vdd pmos_lvt l=20n nfin=1
Nc2n c2 pc2 vss vss nmos_lvt l=20n nfin=1
Nc2p c2 pc2 vdd vdd pmos_lvt l=20n nfin=1
Nf0n f0 pf0 vss vss nmos_lvt l=20n nfin=1
Nf0p f0 pf0 vdd vdd pmos_lvt l=20n nfin=1
Nf1n f1 pf1 vss vss nmos_lvt l=20n nfin=1
Nf1p f1 pf1 vdd vdd pmos_lvt l=20n nfin=1
Nf2n f2 pf2 vss vss nmos_lvt l=20n nfin=1
Nf2p f2 pf2 vdd vdd pmos_lvt l=20n nfin=1
Nf3n f3 pf3 vss vss nmos_lvt l=20n nfin=1
Nf3p f3 pf3 vdd vdd pmos_lvt l=20n nfin=1
Nf4n f4 pf4 vss vss nmos_lvt l=20n nfin=1
Nf4p f4 pf4 vdd vdd pmos_lvt l=20n nfin=1
Nf5n f5 pf5 vss vss nmos_lvt l=20n nfin=1
Nf5p f5 pf5 vdd vdd pmos_lvt l=20n nfin=1
Cw3 c0 vss {0.15f*cspread*wires}
Cw4 c1 vss {0.15f*cspread*wires}
Cw5 c2 vss {0.15f*cspread*wires}
Cw6 f0 vss {0.15f*cspread*wires}
Cw7 f1 vss {0.15f*cspread*wires}
Cw8 f2 vss {0.15f*cspread*wires}
Cw9 f3 vss {0.15f*cspread*wires}
Cw10 f4 vss {0.15f*cspread*wires}
Cw11 f5 vss {0.15f*cspread*wires}

* block and its load, the two input stages of dist
xdly in out c0 c1 c2 f0 f1 f2 f3 f4 f5 nbias pbias vddl vss dly
Cw12 out vss {0.15f*cspread*wires}
Nld1n d1 out vss vss nmos_lvt l=20n nfin=4
Nld1p d1 out vdd vdd pmos_lvt l=20n nfin=6
Nld2n d2 d1 vss vss nmos_lvt l=20n nfin=12
Nld2p d2 d1 vdd vdd pmos_lvt l=20n nfin=16
Cw13 d1 vss {0.15f*cspread*wires}
Cw14 d2 vss {4f*cspread*wires}

.tran 1p 42600.0p 0 1p

.control
echo "dly_tb: transient of 44 codes to 42.6 ns"
run

* check the stop time
let tend = time[length(time)-1]
if tend < 4.259900e-08
  echo "dly_tb: ERROR transient stopped early"
  quit 1
end

* codes in burst order
compose code values 0 1 62 63 64 65 126 127 128 129 190 191 192 193 194 195 196 199 200 207 208 223 224 225 239 240 254 255 256 257 318 319 320 321 382 383 384 385 446 447 448 449 510 511
let n = length(code)
let vh = v(vdd)[0]/2
let tp = 1.66667e-10
let d1 = vector(n)
let d2 = vector(n)
let e2 = vector(n)
let settle = vector(n)
let dutyin = vector(n)
let dutyout = vector(n)

* delays on the first and second rising edge of each burst
echo "dly_tb: measuring each code on the second edge after its change"
let j = 0
while j < n
  let tk = 1.000000e-09 + j*9.500000e-10 - 2e-11
  let tlimit = tk + 7.200000e-10
  let tinr1 = -1
  let tinr2 = -1
  let tinf2 = -1
  let toutr1 = -1
  let toutr2 = -1
  let toutf2 = -1
  meas tran tinr1 when v(in)=$&vh rise=1 td=$&tk
  meas tran tinr2 when v(in)=$&vh rise=2 td=$&tk
  meas tran tinf2 when v(in)=$&vh fall=2 td=$&tk
  meas tran toutr1 when v(out)=$&vh rise=1 td=$&tk
  meas tran toutr2 when v(out)=$&vh rise=2 td=$&tk
  meas tran toutf2 when v(out)=$&vh fall=2 td=$&tk
  if tinr1 < 0 or tinr2 < 0 or tinf2 < 0 or toutr1 < 0 or toutr2 < 0 or toutf2 < 0
    let cj = code[j]
    echo "dly_tb: ERROR an edge is missing at code" $&cj
    quit 1
  end
  if toutf2 > tlimit
    let cj = code[j]
    echo "dly_tb: ERROR the burst at code" $&cj "leaves out after the next code change"
    quit 1
  end
  let d1[j] = toutr1 - tinr1
  let d2[j] = toutr2 - tinr2
  let e2[j] = toutf2 - tinf2
  let settle[j] = d1[j] - d2[j]
  let dutyin[j] = (tinf2 - tinr2)/tp
  let dutyout[j] = (toutf2 - toutr2)/tp
  let j = j + 1
end

* steps between adjacent codes
let dly_steps = 0
let dly_nonmonotonic = 0
let dly_step_max_ps = -1e3
let dly_step_min_ps = 1e3
let dly_fall_nonmonotonic = 0
let dly_fall_step_max_ps = -1e3
let dly_fall_step_min_ps = 1e3
let j = 1
while j < n
  if code[j] = code[j-1] + 1
    let s = (d2[j] - d2[j-1])*1e12
    let sf = (e2[j] - e2[j-1])*1e12
    let dly_steps = dly_steps + 1
    if s <= 0
      let dly_nonmonotonic = dly_nonmonotonic + 1
    end
    if sf <= 0
      let dly_fall_nonmonotonic = dly_fall_nonmonotonic + 1
    end
    if s > dly_step_max_ps
      let dly_step_max_ps = s
    end
    if s < dly_step_min_ps
      let dly_step_min_ps = s
    end
    if sf > dly_fall_step_max_ps
      let dly_fall_step_max_ps = sf
    end
    if sf < dly_fall_step_min_ps
      let dly_fall_step_min_ps = sf
    end
    let ca = code[j-1]
    let cb = code[j]
    echo "dly_tb: step" $&ca "to" $&cb "rise" $&s "ps, fall" $&sf "ps"
  end
  let j = j + 1
end

* duty at the tap codes and code 511, and over every code
let dly_duty_shift_max_pct = -1e3
let dly_duty_shift_min_pct = 1e3
let dly_duty_all_max_pct = -1e3
let dly_duty_all_min_pct = 1e3
let dly_taps = 0
let j = 0
while j < n
  let shiftall = (dutyout[j] - dutyin[j])*100
  if shiftall > dly_duty_all_max_pct
    let dly_duty_all_max_pct = shiftall
  end
  if shiftall < dly_duty_all_min_pct
    let dly_duty_all_min_pct = shiftall
  end
  if code[j] = 64*floor(code[j]/64) or code[j] = 511
    let shift = (dutyout[j] - dutyin[j])*100
    let dly_taps = dly_taps + 1
    if shift > dly_duty_shift_max_pct
      let dly_duty_shift_max_pct = shift
    end
    if shift < dly_duty_shift_min_pct
      let dly_duty_shift_min_pct = shift
    end
    let cj = code[j]
    echo "dly_tb: code" $&cj "duty of out less duty of in" $&shift "%"
  end
  let j = j + 1
end

* figures
let dly_codes = n
let dly_min_ps = d2[0]*1e12
let dly_range_ps = (d2[n-1] - d2[0])*1e12
let dly_fall_range_ps = (e2[n-1] - e2[0])*1e12
let dly_settle_max_ps = vecmax(abs(settle))*1e12
let dly_duty_in_pct = mean(dutyin)*100
let dly_duty_change_pct = dly_duty_shift_max_pct - dly_duty_shift_min_pct
let dly_duty_change_all_pct = dly_duty_all_max_pct - dly_duty_all_min_pct
print dly_codes dly_steps dly_taps
print dly_min_ps dly_range_ps dly_step_max_ps dly_step_min_ps dly_nonmonotonic dly_settle_max_ps
print dly_fall_range_ps dly_fall_step_max_ps dly_fall_step_min_ps dly_fall_nonmonotonic
print dly_duty_in_pct dly_duty_shift_min_pct dly_duty_shift_max_pct dly_duty_change_pct dly_duty_change_all_pct

* table of every code
let j = 0
while j < n
  let cj = code[j]
  let dj = d2[j]*1e12
  let ej = e2[j]*1e12
  let sj = settle[j]*1e12
  let uj = dutyout[j]*100
  echo "dly_tb: code" $&cj "rise" $&dj "ps, fall" $&ej "ps, settling" $&sj "ps, duty" $&uj "%"
  let j = j + 1
end
.endc
.end
