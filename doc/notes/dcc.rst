dcc, the duty-cycle corrector
=============================

dcc sets the duty of the strobe (high time over period) from a 7-bit code d6..d0. The strobe passes
nine stages, each a plain restoring inverter followed by a current-starved inverter. In every
starved inverter a limit PMOS sets the rising edge and a limit NMOS sets the falling edge. All limit
PMOS gates sit on one rail (pgate) whose current rises with the code, and all limit NMOS gates sit
on another (ngate) whose current falls with it. A higher code therefore moves every rising edge
earlier and every falling edge later by about the same time, so the duty at out rises with the code
while the centre of the high time stays put. Code 64 leaves the duty within about 1.2 % of the duty
at in, and out has the polarity of in.

Operation
---------

Each rail is fed by its own binary current DAC. A local NMOS unit (10 µA from pbias into an 80-fin
diode, 0.125 µA a fin) biases NMOS legs of 1 to 64 fins, and each leg's NMOS switch passes its
current into the pgate diode while its bit is high. A base leg of 156 fins is always on, so pgate
carries 156 + code units. A local PMOS unit (10 µA from nbias into an 80-fin diode) biases PMOS
legs of the same sizes, and each leg's PMOS switch passes its current into the ngate diode while
its bit is low. With a base of 146 fins, ngate carries 146 + (127 − code) units. The two rails have
the same depth (bias block, local unit, leg, rail diode, limit device). No inverters are needed for the complement of the code.

With equal bases the falling rail carried about 5 % more current than the rising rail at code 64
(operating point at tt), and the duty at code 64 came out 1 % to 2 % low. The falling rail's base is therefore 10 units
below the rising rail's.

The delay of a starved edge goes as one over the limit current. With bases near 150 units the
current of each rail spans about 1 to 1.8 over the code. A smaller span gives a straighter duty
curve and a flatter centre, but then the slow edge is long against the shift it produces, and a
narrow pulse is lost sooner. The base is the compromise between the two.

The shift is spread over nine stages with limit fins of 4, 5, 6, 8, 10, 13, 17, 22 and 28 on rails
with 14-fin diodes. A stage's share of the shift goes as one over its limit fins. A narrowing pulse
survives a stage only while the stage's slow edge, which starts at one edge of the pulse, crosses the
next inverter's threshold before the other edge arrives. Early stages see the full input pulse and
take the largest share, and each later stage takes about three quarters of the share of the one
before, so that the slow edges shrink with the pulse.

Both rails carry 50 fF to their supply. The limit devices kick the rails at every strobe edge, and
the capacitors hold the ripple small enough that it does not rectify into a code-dependent shift.

Every local net carries 0.15 fF times cspread and wires, including the stack nodes psource and
nsource between a limit device and its switch and the 14 leg nodes of the DACs. Note that the load
on the stack nodes took about a quarter of the range at ss in a run of an earlier sizing, probably
because the charge they hold is shared onto the output as soon as the switch turns on, and that
part of the edge does not depend on the limit current. The unit testbench figures below were taken
before these loads were added (see Known gaps).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Use
   * - in
     - in
     - strobe from the gate, full-swing CMOS, 6 GHz
   * - out
     - out
     - corrected strobe to dly, full swing, same polarity as in
   * - d0 to d6
     - in
     - code (d6 is the MSB), full-swing DC levels, a higher code gives a larger duty
   * - nbias
     - in
     - shared NMOS bias rail (5 µA a fin), feeds the PMOS unit
   * - pbias
     - in
     - shared PMOS bias rail (5 µA a fin), feeds the NMOS unit
   * - vdd
     - supply
     - 0.7 V
   * - vss
     - supply
     - ground

Sizes
-----

All devices have l = 20 nm. The block has 100 BSIM-CMG instances.

.. list-table::
   :header-rows: 1
   :widths: 32 18 50

   * - Device
     - Fins
     - Reason
   * - unit mirrors (Nunit_n_mirror, Nunit_p_mirror)
     - 2
     - 10 µA from the 5 µA a fin bias rails
   * - unit diodes
     - 80
     - 0.125 µA a fin
   * - legs k (Nleg_up, Nleg_down)
     - 2^k
     - binary weights, 0.125 µA to 8 µA
   * - leg switches
     - 1 for bits 0 to 3, then 2, 4, 8
     - about 1 µA a fin or less, so the drops stay under 10 mV
   * - base legs (Nbase_up, Nbase_down)
     - 156, 146
     - set the current span and centre code 64
   * - rail diodes (Npgate_diode, Nngate_diode)
     - 14
     - a limit device of n fins carries n/14 of its rail
   * - limit devices, stages 1 to 9
     - 4, 5, 6, 8, 10, 13, 17, 22, 28
     - tapered share of the shift, about 1.3 a stage
   * - starved switches (Nswitch_p, Nswitch_n)
     - 2
     - small against the limit devices, so the limit current sets the edge
   * - restoring inverters (Nrestore_p, Nrestore_n)
     - 2
     - drive one starved stage
   * - output inverters (Ndrive, Nout)
     - 2, then 4
     - drive the dly input
   * - Cpgate, Cngate
     - 50 fF
     - hold the rails against the switching kick

Testbench
---------

benches/unit/dcc_tb.sp holds five copies of dcc on the same code pins, each driven at 6 GHz by a
pulse source with 15 ps edges through a 4-fin kit inverter. The sources are set so that the inputs
carry 32, 40, 50, 60 and 68 % duty. Each out drives a copy of the dly input buffer (a 2-fin
inverter) and a second 2-fin inverter behind it, and every copy hangs on its own 0 V ammeter from
vdd. The code pins come from PWL sources with 20 ps edges. After 4 ns at code 0 the code changes
every 6 strobe periods (1 ns) and steps through codes 0 to 120 in steps of 8 and 127, and then
through every code from 56 to 72. benches/unit/dcc_ends_tb.sp is the same testbench with the 32 %
and 68 % copies only, stepping through every code from 0 to 15 and from 112 to 127. Run them with::

   tools/spice-run tt benches/unit/dcc_tb.sp RUNDIR
   tools/spice-run tt benches/unit/dcc_ends_tb.sp RUNDIR

The transient's own operating point does not converge at ff, so both decks start from uic. The bias
block's nodes and each copy's unit and rail nodes start near the levels of an operating point at each
corner, picked from vdd in the deck, and the first code is held for 4 ns. During the design, holding
it for 8 ns instead moved the duty at code 0 at ss by 0.04 %. Each deck checks that it reached its
stop time and that every window carries its code on the pins, and exits with an error otherwise.

For each code the duty is measured on the first high pulse at out that starts at least 3.9 periods
after the code change, and it ends before the next change. The centre is the mean of its two edge
times, taken against the start of the window, which lies on the strobe grid. A code whose out does
not swing over 90 % of vdd in that period is counted as lost and left out of the step figures. A
second pulse, from 1.9 periods after the change, gives the settling figure.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning
   * - duty_in_<d>
     - measured duty at in, in %
   * - duty_code0_<d>, duty_code64_<d>, duty_code127_<d>
     - duty at out at codes 0, 64 and 127, in %
   * - range_<d>
     - duty at code 127 minus code 0
   * - step_max_pct_<d>, step_min_pct_<d>
     - largest and smallest duty change between neighbouring codes (every code from 56 to 72)
   * - step_mean8_max_pct_<d>
     - largest mean change a code over the sparse steps of 8 codes
   * - centre_step_max_ps_<d>, centre_mean8_max_ps_<d>
     - largest move of the centre between neighbouring codes, and a code over the sparse steps
   * - swing_min_<d>, lost_codes_<d>
     - smallest swing over vdd, and windows whose out does not swing fully
   * - settle_max_pct_<d>
     - largest duty difference between the pulses 1.9 and 3.9 periods after a code change
   * - idd_ua, power_uw
     - average supply current and power of the 50 % copy over the code sweep

Each copy costs about 106 instances, so dcc_tb.sp (5 copies, 38 ns) takes 14 to 17 minutes of CPU at
a corner and dcc_ends_tb.sp (2 copies, 36 ns) about 4.

Results
-------

All figures come from the schematic (ngspice on ip/dcc.sp and ip/bias.sp), each from one run of
``tools/spice-run CORNER benches/unit/dcc_tb.sp`` at the corner named. Duties are fractions of the
166.7 ps period. The tt, ss and ff runs took 1015, 819 and 1017 CPU seconds.

With a 50 % input the duty runs from about 25 % to 77 % over the code at tt and ff and from 27 % to
73 % at ss. Code 64 leaves the duty within 1.2 % of the input duty at every corner and input. Every step in
the dense span lies between 0.17 % and 0.43 % a code, no mean step over 8 codes exceeds 0.50 %, and
the centre moves by at most 0.11 ps between neighbouring codes and by at most 0.24 ps a code on
average over 8 codes.

.. list-table:: 50 % input
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - duty at in (%)
     - 49.6
     - 49.7
     - 49.6
   * - duty at codes 0, 64, 127 (%)
     - 25.0, 50.7, 77.2
     - 27.0, 49.7, 73.2
     - 24.6, 50.4, 76.8
   * - range, code 0 to 127 (%)
     - 52.2 (±26.1)
     - 46.3 (±23.1)
     - 52.3 (±26.1)
   * - step between neighbouring codes 56 to 72 (%)
     - 0.34 to 0.40
     - 0.17 to 0.34
     - 0.31 to 0.43
   * - largest mean step over 8 codes (% a code)
     - 0.50
     - 0.44
     - 0.50
   * - largest centre step, codes 56 to 72 (ps)
     - 0.045
     - 0.11
     - 0.06
   * - largest mean centre step over 8 codes (ps a code)
     - 0.23
     - 0.22
     - 0.22
   * - settling, 1.9 against 3.9 periods after a change (%)
     - 0.09
     - 0.88
     - 0.23
   * - supply current, power
     - 132 µA, 92 µW
     - 129 µA, 86 µW
     - 142 µA, 104 µW

The largest settling difference at ss is the jump from code 127 to 56. After a step of 8 codes the
two pulses differ by at most 0.21 % at ss. The smallest step at ss (code 56 to 57) follows that jump,
and code 56 there still reads 0.16 % above its value in the sparse sweep.

The table below gives the duty and the centre against the code with a 50 % input. The centre is
given against its value at code 64, and its bow comes from the one-over-current delay of both rails.

.. list-table:: duty and centre against code, 50 % input
   :header-rows: 1

   * - Code
     - tt duty (%)
     - tt centre (ps)
     - ss duty (%)
     - ss centre (ps)
     - ff duty (%)
     - ff centre (ps)
   * - 0
     - 25.0
     - +4.90
     - 27.0
     - +4.30
     - 24.6
     - +4.98
   * - 8
     - 28.6
     - +3.54
     - 30.1
     - +3.11
     - 28.2
     - +3.63
   * - 16
     - 32.0
     - +2.42
     - 33.2
     - +2.09
     - 31.7
     - +2.50
   * - 24
     - 35.3
     - +1.52
     - 36.1
     - +1.27
     - 35.0
     - +1.61
   * - 32
     - 38.5
     - +0.81
     - 38.9
     - +0.65
     - 38.1
     - +0.90
   * - 40
     - 41.6
     - +0.34
     - 41.7
     - +0.23
     - 41.3
     - +0.38
   * - 48
     - 44.7
     - +0.01
     - 44.3
     - -0.02
     - 44.4
     - +0.13
   * - 56
     - 47.7
     - -0.05
     - 47.0
     - -0.08
     - 47.4
     - -0.02
   * - 64
     - 50.7
     - +0.00
     - 49.7
     - +0.00
     - 50.4
     - +0.00
   * - 72
     - 53.7
     - +0.26
     - 52.3
     - +0.29
     - 53.5
     - +0.25
   * - 80
     - 56.8
     - +0.70
     - 55.1
     - +0.74
     - 56.5
     - +0.65
   * - 88
     - 59.9
     - +1.35
     - 57.8
     - +1.38
     - 59.7
     - +1.24
   * - 96
     - 63.1
     - +2.18
     - 60.7
     - +2.20
     - 62.9
     - +2.03
   * - 104
     - 66.5
     - +3.25
     - 63.7
     - +3.25
     - 66.2
     - +2.98
   * - 112
     - 70.0
     - +4.54
     - 66.8
     - +4.50
     - 69.7
     - +4.21
   * - 120
     - 73.7
     - +6.08
     - 70.1
     - +5.99
     - 73.4
     - +5.67
   * - 127
     - 77.2
     - +7.70
     - 73.2
     - +7.50
     - 76.8
     - +7.21

The next table covers every input duty. Codes 0 and 127 read "lost" where out does not swing fully.
The lost codes themselves come from benches/unit/dcc_ends_tb.sp (see below).

.. list-table:: every input duty
   :header-rows: 1

   * - Corner
     - In (%)
     - Code 0 (%)
     - Code 64 (%)
     - Code 127 (%)
     - Steps 56 to 72 (%)
     - Mean step over 8 (%)
     - Centre step (ps)
     - Mean centre step over 8 (ps)
   * - tt
     - 31.6
     - lost
     - 32.4
     - 59.1
     - 0.35 to 0.41
     - 0.58
     - 0.05
     - 0.24
   * - tt
     - 39.6
     - 14.2
     - 40.7
     - 67.1
     - 0.34 to 0.41
     - 0.50
     - 0.05
     - 0.23
   * - tt
     - 49.6
     - 25.0
     - 50.7
     - 77.2
     - 0.34 to 0.40
     - 0.50
     - 0.05
     - 0.23
   * - tt
     - 59.6
     - 35.0
     - 60.7
     - 87.8
     - 0.34 to 0.40
     - 0.55
     - 0.05
     - 0.19
   * - tt
     - 67.6
     - 43.0
     - 68.8
     - lost
     - 0.35 to 0.41
     - 0.65
     - 0.05
     - 0.17
   * - ss
     - 31.7
     - lost
     - 31.2
     - 55.0
     - 0.20 to 0.36
     - 0.65
     - 0.09
     - 0.22
   * - ss
     - 39.7
     - 15.9
     - 39.6
     - 63.1
     - 0.18 to 0.35
     - 0.46
     - 0.10
     - 0.22
   * - ss
     - 49.7
     - 27.0
     - 49.7
     - 73.2
     - 0.17 to 0.34
     - 0.44
     - 0.11
     - 0.22
   * - ss
     - 59.7
     - 37.1
     - 59.7
     - 84.0
     - 0.16 to 0.35
     - 0.50
     - 0.12
     - 0.17
   * - ss
     - 67.7
     - 45.1
     - 67.9
     - lost
     - 0.14 to 0.35
     - 0.61
     - 0.13
     - 0.15
   * - ff
     - 31.6
     - lost
     - 32.2
     - 58.8
     - 0.34 to 0.44
     - 0.57
     - 0.05
     - 0.22
   * - ff
     - 39.6
     - 14.0
     - 40.4
     - 66.8
     - 0.32 to 0.43
     - 0.50
     - 0.06
     - 0.22
   * - ff
     - 49.6
     - 24.6
     - 50.4
     - 76.8
     - 0.31 to 0.43
     - 0.50
     - 0.06
     - 0.22
   * - ff
     - 59.6
     - 34.5
     - 60.4
     - 87.2
     - 0.33 to 0.42
     - 0.52
     - 0.05
     - 0.20
   * - ff
     - 67.6
     - 42.5
     - 68.5
     - lost
     - 0.33 to 0.42
     - 0.54
     - 0.05
     - 0.17

The lost codes come from ``tools/spice-run CORNER benches/unit/dcc_ends_tb.sp`` at each corner
(schematic), which took 221, 209 and 201 CPU seconds at tt, ss and ff. With 40, 50 and 60 % inputs
no code is lost at any corner (dcc_tb.sp). The steps and centre steps in the table are taken over
the full-swing codes of codes 0 to 15 and 112 to 127, and the largest are next to the lost codes.

.. list-table:: lost codes, 32 % and 68 % inputs
   :header-rows: 1

   * - Corner
     - In (%)
     - Lost codes
     - Narrowest full-swing duty (%)
     - Steps (%)
     - Largest centre step (ps)
   * - tt
     - 31.6
     - 0 to 10
     - 5.8 (code 11)
     - 0.43 to 1.68
     - 0.94
   * - tt
     - 67.6
     - 116 to 127
     - 95.4 (code 115)
     - 0.41 to 2.23
     - 1.50
   * - ss
     - 31.7
     - 0 to 11
     - 5.3 (code 12)
     - 0.40 to 2.23
     - 1.56
   * - ss
     - 67.7
     - 117 to 127
     - 93.1 (code 116)
     - 0.37 to 1.84
     - 1.27
   * - ff
     - 31.6
     - 0 to 9
     - 4.8 (code 10)
     - 0.41 to 1.84
     - 0.93
   * - ff
     - 67.6
     - 119 to 127
     - 95.6 (code 118)
     - 0.40 to 2.05
     - 0.93

Design failures
---------------

Pulses were lost at the near ends of the code. The first design had eight equal stages with 5-fin
limit devices on a base of 200 units. With 32 % and 68 % inputs the output pulse was lost at codes
0 to 23 and 111 to 127 at tt, because every stage's slow edge was about 2.6 times the shift it gave
and no longer fitted inside the narrowing pulse. The stages are now tapered so that the slow edges
shrink with the pulse, and the base is lower so that a slow edge is shorter for the same shift.
This moved the loss to the last codes (see Known gaps).

The range was short at ss. The falling rail was a mirror of the current steered away from the
rising rail, one mirror deeper than the rising rail, and at ss a 32 % input reached only 50.6 % at
code 127. The rails now come from two DACs of the same depth, and the range is set at ss, the corner
with the smallest range.

Equal bases left code 64 low. With 160 units on both rails the duty at code 64 was 1.1 % to 2.0 %
below the input duty, because the PMOS DAC gives about 5 % more current than the NMOS DAC at the same
code. The falling rail's base is now 146 units against 156.

Start levels of one corner misled the tuning runs. With the ff bias levels as initial conditions at
every corner, the bias block was still settling when code 0 was read, and ss showed a false step of
0.9 % a code near code 0. The testbench now picks each corner's own levels.

A subcircuit parameter named limit failed to parse, because ngspice reads the name as its limit()
function. The parameter is called fins.

One code pin's PWL was wrong in the first testbench run, so the window meant for code 127 carried
code 119 and the duty fell from code 120 to 127. The testbench now reads the code on the pins in
every window and stops with an error when it differs from the list.

Known gaps
----------

Pulses are still lost at the ends of the code with 32 % and 68 % inputs, at every corner (table
above). The narrowest pulse that still swings fully is 5 % to 7 % of the period (8 to 12 ps), and the
starved and restoring stages cannot pass a narrower one. The requirement of a full-swing output at
every code is not met. The duty loop therefore keeps each phase code within codes 12 to 115, the
codes that swing fully at every corner, and a decision that would leave that span ends the step as
a failure with the code at its end (CODE_LOW and CODE_HIGH of rtl/duty_loop.sv). Within about 4 codes of the lost codes
the gain rises, and the step reaches 2.2 % a code and the centre step 1.6 ps.

Tapers with 6 to 9 stages, rail diodes of 8 to 16 fins and bases of 128 to 160 units were tried in
short runs of the 32, 50 and 68 % copies. Every one that gave ±22 % at ss lost pulses at the ends
at some corner. The tt and ff ranges are about 6 % larger than the ss range, and the loss there would shrink if
the range did not vary over the corners. Runs of an earlier sizing with the ss models at 25 °C and the
tt models at 125 °C showed that temperature, not the process, moves the range.

Steps and centre steps over the whole code are known only as means over 8 codes outside codes 56 to
72 (and, for the 32 % and 68 % inputs, codes 0 to 15 and 112 to 127). Next to codes 0 and 127 the
mean centre step is 0.22 to 0.24 ps a code, close to the 0.25 ps limit, and the single-code steps
there were not measured for the 40 to 60 % inputs.

A jump from code 127 to 56 at ss settles to 0.9 % in 1.9 periods. The strobe bench's table deck
holds each code for 5 periods after steps of 5 to 9 codes and reads the last three. It prints how far
the duty still moves there (table_settle_max_pct, in the strobe bench note).

No testbench starts dcc from zero rails. The strobe bench starts every deck from its operating
point. The lane and delay benches still wait 12 ns for the rails of the previous design and were
not rerun with this one.

The figures of this note come from the block before every local net carried its wire load, except
the run below. With the loads on psource, nsource and the leg nodes,
``tools/spice-run ss benches/unit/dcc_ends_tb.sp RUNDIR`` (schematic) loses the output pulse at every
code it steps from 0 to 15 with the 32 % input and at codes 113 to 127 with the 68 % input, where
the block without them lost codes 0 to 11 and 117 to 127. The loop's span of codes 12 to 115 no
longer stops short of the lost codes at ss, and the lower edge of the loss is not known, because
the testbench steps no code from 16 to 111. The range with a 50 % input and the tt and ff ends were
not run again. The strobe bench runs with the loads, and its loops at ss use codes 22 to 100.

Mismatch was not simulated.
