* dcc
.subckt dcc_stage in out pgate ngate vdd vss
* limit devices, 5 fins so that eight stages give about 45 % of duty over the code at tt
Nlimit_p psource pgate vdd vdd pmos_lvt l=20n nfin=5
Nlimit_n nsource ngate vss vss nmos_lvt l=20n nfin=5

* switches, 2 fins so the limit devices and not the switches set the current
Nswitch_p out in psource vdd pmos_lvt l=20n nfin=2
Nswitch_n out in nsource vss nmos_lvt l=20n nfin=2
Cw1 psource vss {0.15f*cspread*wires}
Cw2 nsource vss {0.15f*cspread*wires}
.ends dcc_stage

.subckt dcc in out d0 d1 d2 d3 d4 d5 d6 nbias pbias vdd vss
* local reference, 10 uA into 80 fins sets a unit of 0.125 uA a fin
Nref_mirror unit pbias vdd vdd pmos_lvt l=20n nfin=2
Nref_cascode unit cascode refleg vss nmos_lvt l=20n nfin=80
Nref_diode refleg unit vss vss nmos_lvt l=20n nfin=80

* cascode gate, 10 uA into a 2-fin diode
Ncascode_mirror cascode pbias vdd vdd pmos_lvt l=20n nfin=2
Ncascode_diode cascode cascode vss vss nmos_lvt l=20n nfin=2
Ccascode cascode vss {20f*cspread}

* binary legs, each steered to the pgate sum when its bit is high and to the down sum when low
* The cascodes hold every leg at the reference's drain voltage, because the two sums sit tens of mV apart
* and the legs run in weak inversion.
* Steering switches carry up to 8 uA, so bits 5 and 6 get 2 and 4 fins.
Nleg0 leg0 unit vss vss nmos_lvt l=20n nfin=1
Ncascode0 steer0 cascode leg0 vss nmos_lvt l=20n nfin=1
Nsteer_up0 pgate d0 steer0 vss nmos_lvt l=20n nfin=1
Nsteer_down0 steer0 d0 down vdd pmos_lvt l=20n nfin=1
Nleg1 leg1 unit vss vss nmos_lvt l=20n nfin=2
Ncascode1 steer1 cascode leg1 vss nmos_lvt l=20n nfin=2
Nsteer_up1 pgate d1 steer1 vss nmos_lvt l=20n nfin=1
Nsteer_down1 steer1 d1 down vdd pmos_lvt l=20n nfin=1
Nleg2 leg2 unit vss vss nmos_lvt l=20n nfin=4
Ncascode2 steer2 cascode leg2 vss nmos_lvt l=20n nfin=4
Nsteer_up2 pgate d2 steer2 vss nmos_lvt l=20n nfin=1
Nsteer_down2 steer2 d2 down vdd pmos_lvt l=20n nfin=1
Nleg3 leg3 unit vss vss nmos_lvt l=20n nfin=8
Ncascode3 steer3 cascode leg3 vss nmos_lvt l=20n nfin=8
Nsteer_up3 pgate d3 steer3 vss nmos_lvt l=20n nfin=1
Nsteer_down3 steer3 d3 down vdd pmos_lvt l=20n nfin=1
Nleg4 leg4 unit vss vss nmos_lvt l=20n nfin=16
Ncascode4 steer4 cascode leg4 vss nmos_lvt l=20n nfin=16
Nsteer_up4 pgate d4 steer4 vss nmos_lvt l=20n nfin=1
Nsteer_down4 steer4 d4 down vdd pmos_lvt l=20n nfin=1
Nleg5 leg5 unit vss vss nmos_lvt l=20n nfin=32
Ncascode5 steer5 cascode leg5 vss nmos_lvt l=20n nfin=32
Nsteer_up5 pgate d5 steer5 vss nmos_lvt l=20n nfin=2
Nsteer_down5 steer5 d5 down vdd pmos_lvt l=20n nfin=2
Nleg6 leg6 unit vss vss nmos_lvt l=20n nfin=64
Ncascode6 steer6 cascode leg6 vss nmos_lvt l=20n nfin=64
Nsteer_up6 pgate d6 steer6 vss nmos_lvt l=20n nfin=4
Nsteer_down6 steer6 d6 down vdd pmos_lvt l=20n nfin=4

* base of 200 units in each sum, so the limit current spans 1 to 1.64 and the 1/I delay stays near linear
Nbase_up baseup_leg unit vss vss nmos_lvt l=20n nfin=200
Nbase_up_cascode baseup cascode baseup_leg vss nmos_lvt l=20n nfin=200
Nbase_up_switch pgate vdd baseup vss nmos_lvt l=20n nfin=12
Nbase_down basedown_leg unit vss vss nmos_lvt l=20n nfin=200
Nbase_down_cascode basedown cascode basedown_leg vss nmos_lvt l=20n nfin=200
Nbase_down_switch basedown vss down vdd pmos_lvt l=20n nfin=12

* gate rails, 14-fin diodes so a 5-fin limit device carries 0.36 of the sum
Npgate_diode pgate pgate vdd vdd pmos_lvt l=20n nfin=14
Ndown_diode down down vdd vdd pmos_lvt l=20n nfin=14
Ndown_mirror ngate down vdd vdd pmos_lvt l=20n nfin=14
Nngate_diode ngate ngate vss vss nmos_lvt l=20n nfin=14

* Hold the rails against the kick of the switching limit devices. Without these caps the rectified ripple
* gives steps of 0 to 0.7 % between neighbouring codes.
Cpgate pgate vdd {50f*cspread}
Cngate ngate vss {50f*cspread}

* eight restored stages, each an inverter with 2 fins and a starved inverter
Nbuffer_p1 buffer1 in vdd vdd pmos_lvt l=20n nfin=2
Nbuffer_n1 buffer1 in vss vss nmos_lvt l=20n nfin=2
xstage1 buffer1 starved1 pgate ngate vdd vss dcc_stage
Nbuffer_p2 buffer2 starved1 vdd vdd pmos_lvt l=20n nfin=2
Nbuffer_n2 buffer2 starved1 vss vss nmos_lvt l=20n nfin=2
xstage2 buffer2 starved2 pgate ngate vdd vss dcc_stage
Nbuffer_p3 buffer3 starved2 vdd vdd pmos_lvt l=20n nfin=2
Nbuffer_n3 buffer3 starved2 vss vss nmos_lvt l=20n nfin=2
xstage3 buffer3 starved3 pgate ngate vdd vss dcc_stage
Nbuffer_p4 buffer4 starved3 vdd vdd pmos_lvt l=20n nfin=2
Nbuffer_n4 buffer4 starved3 vss vss nmos_lvt l=20n nfin=2
xstage4 buffer4 starved4 pgate ngate vdd vss dcc_stage
Nbuffer_p5 buffer5 starved4 vdd vdd pmos_lvt l=20n nfin=2
Nbuffer_n5 buffer5 starved4 vss vss nmos_lvt l=20n nfin=2
xstage5 buffer5 starved5 pgate ngate vdd vss dcc_stage
Nbuffer_p6 buffer6 starved5 vdd vdd pmos_lvt l=20n nfin=2
Nbuffer_n6 buffer6 starved5 vss vss nmos_lvt l=20n nfin=2
xstage6 buffer6 starved6 pgate ngate vdd vss dcc_stage
Nbuffer_p7 buffer7 starved6 vdd vdd pmos_lvt l=20n nfin=2
Nbuffer_n7 buffer7 starved6 vss vss nmos_lvt l=20n nfin=2
xstage7 buffer7 starved7 pgate ngate vdd vss dcc_stage
Nbuffer_p8 buffer8 starved7 vdd vdd pmos_lvt l=20n nfin=2
Nbuffer_n8 buffer8 starved7 vss vss nmos_lvt l=20n nfin=2
xstage8 buffer8 starved8 pgate ngate vdd vss dcc_stage

* output, 4 fins to drive the dly input
Ndrive_p drive starved8 vdd vdd pmos_lvt l=20n nfin=2
Ndrive_n drive starved8 vss vss nmos_lvt l=20n nfin=2
Nout_p out drive vdd vdd pmos_lvt l=20n nfin=4
Nout_n out drive vss vss nmos_lvt l=20n nfin=4

* wire loads
Cw1 unit vss {0.15f*cspread*wires}
Cw2 refleg vss {0.15f*cspread*wires}
Cw3 cascode vss {0.15f*cspread*wires}
Cw4 pgate vss {0.15f*cspread*wires}
Cw5 down vss {0.15f*cspread*wires}
Cw6 ngate vss {0.15f*cspread*wires}
Cw7 baseup_leg vss {0.15f*cspread*wires}
Cw8 baseup vss {0.15f*cspread*wires}
Cw9 basedown_leg vss {0.15f*cspread*wires}
Cw10 basedown vss {0.15f*cspread*wires}
Cw11 leg0 vss {0.15f*cspread*wires}
Cw12 leg1 vss {0.15f*cspread*wires}
Cw13 leg2 vss {0.15f*cspread*wires}
Cw14 leg3 vss {0.15f*cspread*wires}
Cw15 leg4 vss {0.15f*cspread*wires}
Cw16 leg5 vss {0.15f*cspread*wires}
Cw17 leg6 vss {0.15f*cspread*wires}
Cw18 steer0 vss {0.15f*cspread*wires}
Cw19 steer1 vss {0.15f*cspread*wires}
Cw20 steer2 vss {0.15f*cspread*wires}
Cw21 steer3 vss {0.15f*cspread*wires}
Cw22 steer4 vss {0.15f*cspread*wires}
Cw23 steer5 vss {0.15f*cspread*wires}
Cw24 steer6 vss {0.15f*cspread*wires}
Cw25 buffer1 vss {0.15f*cspread*wires}
Cw26 buffer2 vss {0.15f*cspread*wires}
Cw27 buffer3 vss {0.15f*cspread*wires}
Cw28 buffer4 vss {0.15f*cspread*wires}
Cw29 buffer5 vss {0.15f*cspread*wires}
Cw30 buffer6 vss {0.15f*cspread*wires}
Cw31 buffer7 vss {0.15f*cspread*wires}
Cw32 buffer8 vss {0.15f*cspread*wires}
Cw33 starved1 vss {0.15f*cspread*wires}
Cw34 starved2 vss {0.15f*cspread*wires}
Cw35 starved3 vss {0.15f*cspread*wires}
Cw36 starved4 vss {0.15f*cspread*wires}
Cw37 starved5 vss {0.15f*cspread*wires}
Cw38 starved6 vss {0.15f*cspread*wires}
Cw39 starved7 vss {0.15f*cspread*wires}
Cw40 starved8 vss {0.15f*cspread*wires}
Cw41 drive vss {0.15f*cspread*wires}
.ends dcc
