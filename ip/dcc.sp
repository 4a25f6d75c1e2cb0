* dcc
.subckt dcc_stage in out pgate ngate vdd vss params: fins=4
* restoring inverter
* With 2 fins here and on the switches a pulse narrower than about 15 % of the period lost a further
* 1 % to 4 % in every stage, and the loss grew with each stage until the pulse vanished. At 4 fins a
* narrow pulse loses what a wide one does.
Nrestore_p restored in vdd vdd pmos_lvt l=20n nfin=4
Nrestore_n restored in vss vss nmos_lvt l=20n nfin=4

* starved inverter, limit PMOS sets the rising edge and limit NMOS the falling edge
Nlimit_p psource pgate vdd vdd pmos_lvt l=20n nfin={fins}
Nswitch_p out restored psource vdd pmos_lvt l=20n nfin=4
Nswitch_n out restored nsource vss nmos_lvt l=20n nfin=4
Nlimit_n nsource ngate vss vss nmos_lvt l=20n nfin={fins}

* wire loads
Cw1 restored vss {0.15f*cspread*wires}
Cw2 out vss {0.15f*cspread*wires}
Cw3 psource vss {0.15f*cspread*wires}
Cw4 nsource vss {0.15f*cspread*wires}
.ends dcc_stage

.subckt dcc in out d0 d1 d2 d3 d4 d5 d6 nbias pbias vdd vss
* unit references, 10 uA into 80 fins gives 0.125 uA a fin on both rails
* The NMOS unit comes from pbias and the PMOS unit from nbias, so each rail sits two mirrors below the bias block.
Nunit_n_mirror unit_n pbias vdd vdd pmos_lvt l=20n nfin=2
Nunit_n_diode unit_n unit_n vss vss nmos_lvt l=20n nfin=80
Nunit_p_mirror unit_p nbias vss vss nmos_lvt l=20n nfin=2
Nunit_p_diode unit_p unit_p vdd vdd pmos_lvt l=20n nfin=80

* rising-edge rail, 166 base units plus the code in NMOS legs
* The base sets the current span (1 to 1.77) and with it the end-to-middle step ratio and the centre bow.
Nbase_up pgate unit_n vss vss nmos_lvt l=20n nfin=166
Nleg_up0 leg_up0 unit_n vss vss nmos_lvt l=20n nfin=1
Nswitch_up0 pgate d0 leg_up0 vss nmos_lvt l=20n nfin=1
Nleg_up1 leg_up1 unit_n vss vss nmos_lvt l=20n nfin=2
Nswitch_up1 pgate d1 leg_up1 vss nmos_lvt l=20n nfin=1
Nleg_up2 leg_up2 unit_n vss vss nmos_lvt l=20n nfin=4
Nswitch_up2 pgate d2 leg_up2 vss nmos_lvt l=20n nfin=1
Nleg_up3 leg_up3 unit_n vss vss nmos_lvt l=20n nfin=8
Nswitch_up3 pgate d3 leg_up3 vss nmos_lvt l=20n nfin=1
Nleg_up4 leg_up4 unit_n vss vss nmos_lvt l=20n nfin=16
Nswitch_up4 pgate d4 leg_up4 vss nmos_lvt l=20n nfin=2
Nleg_up5 leg_up5 unit_n vss vss nmos_lvt l=20n nfin=32
Nswitch_up5 pgate d5 leg_up5 vss nmos_lvt l=20n nfin=4
Nleg_up6 leg_up6 unit_n vss vss nmos_lvt l=20n nfin=64
Nswitch_up6 pgate d6 leg_up6 vss nmos_lvt l=20n nfin=8

* falling-edge rail, 152 base units plus the complement of the code in PMOS legs
* A PMOS switch conducts while its bit is low, so no inverters are needed for the complement.
* The base is 14 units below the rising rail's. A narrow high pulse is lost sooner than a narrow low
* pulse at ss, so the curve is placed about 1 % higher there than equal bases would put it.
Nbase_down ngate unit_p vdd vdd pmos_lvt l=20n nfin=152
Nleg_down0 leg_down0 unit_p vdd vdd pmos_lvt l=20n nfin=1
Nswitch_down0 ngate d0 leg_down0 vdd pmos_lvt l=20n nfin=1
Nleg_down1 leg_down1 unit_p vdd vdd pmos_lvt l=20n nfin=2
Nswitch_down1 ngate d1 leg_down1 vdd pmos_lvt l=20n nfin=1
Nleg_down2 leg_down2 unit_p vdd vdd pmos_lvt l=20n nfin=4
Nswitch_down2 ngate d2 leg_down2 vdd pmos_lvt l=20n nfin=1
Nleg_down3 leg_down3 unit_p vdd vdd pmos_lvt l=20n nfin=8
Nswitch_down3 ngate d3 leg_down3 vdd pmos_lvt l=20n nfin=1
Nleg_down4 leg_down4 unit_p vdd vdd pmos_lvt l=20n nfin=16
Nswitch_down4 ngate d4 leg_down4 vdd pmos_lvt l=20n nfin=2
Nleg_down5 leg_down5 unit_p vdd vdd pmos_lvt l=20n nfin=32
Nswitch_down5 ngate d5 leg_down5 vdd pmos_lvt l=20n nfin=4
Nleg_down6 leg_down6 unit_p vdd vdd pmos_lvt l=20n nfin=64
Nswitch_down6 ngate d6 leg_down6 vdd pmos_lvt l=20n nfin=8

* rail diodes, a limit device of n fins carries n/14 of its rail
Npgate_diode pgate pgate vdd vdd pmos_lvt l=20n nfin=14
Nngate_diode ngate ngate vss vss nmos_lvt l=20n nfin=14

* Hold the rails against the kick of the switching limit devices.
Cpgate pgate vdd {50f*cspread}
Cngate ngate vss {50f*cspread}

* thirteen starved stages, limit fins growing by about 1.1 a stage and 1.2 at the end
* The narrowest pulse meets the last stages, so they get the smallest share of the shift.
xstage1 in starved1 pgate ngate vdd vss dcc_stage fins=12
xstage2 starved1 starved2 pgate ngate vdd vss dcc_stage fins=12
xstage3 starved2 starved3 pgate ngate vdd vss dcc_stage fins=13
xstage4 starved3 starved4 pgate ngate vdd vss dcc_stage fins=13
xstage5 starved4 starved5 pgate ngate vdd vss dcc_stage fins=15
xstage6 starved5 starved6 pgate ngate vdd vss dcc_stage fins=17
xstage7 starved6 starved7 pgate ngate vdd vss dcc_stage fins=19
xstage8 starved7 starved8 pgate ngate vdd vss dcc_stage fins=21
xstage9 starved8 starved9 pgate ngate vdd vss dcc_stage fins=26
xstage10 starved9 starved10 pgate ngate vdd vss dcc_stage fins=30
xstage11 starved10 starved11 pgate ngate vdd vss dcc_stage fins=35
xstage12 starved11 starved12 pgate ngate vdd vss dcc_stage fins=42
xstage13 starved12 starved13 pgate ngate vdd vss dcc_stage fins=52

* output, 4 fins twice to drive the dly input
Ndrive_p drive starved13 vdd vdd pmos_lvt l=20n nfin=4
Ndrive_n drive starved13 vss vss nmos_lvt l=20n nfin=4
Nout_p out drive vdd vdd pmos_lvt l=20n nfin=4
Nout_n out drive vss vss nmos_lvt l=20n nfin=4

* wire loads
Cw1 unit_n vss {0.15f*cspread*wires}
Cw2 unit_p vss {0.15f*cspread*wires}
Cw3 pgate vss {0.15f*cspread*wires}
Cw4 ngate vss {0.15f*cspread*wires}
Cw5 drive vss {0.15f*cspread*wires}
Cw6 leg_up0 vss {0.15f*cspread*wires}
Cw7 leg_up1 vss {0.15f*cspread*wires}
Cw8 leg_up2 vss {0.15f*cspread*wires}
Cw9 leg_up3 vss {0.15f*cspread*wires}
Cw10 leg_up4 vss {0.15f*cspread*wires}
Cw11 leg_up5 vss {0.15f*cspread*wires}
Cw12 leg_up6 vss {0.15f*cspread*wires}
Cw13 leg_down0 vss {0.15f*cspread*wires}
Cw14 leg_down1 vss {0.15f*cspread*wires}
Cw15 leg_down2 vss {0.15f*cspread*wires}
Cw16 leg_down3 vss {0.15f*cspread*wires}
Cw17 leg_down4 vss {0.15f*cspread*wires}
Cw18 leg_down5 vss {0.15f*cspread*wires}
Cw19 leg_down6 vss {0.15f*cspread*wires}
.ends dcc
