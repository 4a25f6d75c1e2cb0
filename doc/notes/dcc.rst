dcc, the duty-cycle corrector
=============================

dcc sets the duty of the strobe (high time over period) from a 7-bit code d6..d0. The strobe passes
thirteen stages, each a plain restoring inverter followed by a current-starved inverter. In every
starved inverter a limit PMOS sets the rising edge and a limit NMOS the falling edge. All limit PMOS
gates sit on one rail (pgate) whose current rises with the code, and all limit NMOS gates sit on
another (ngate) whose current falls with it. A higher code moves every rising edge earlier and every
falling edge later by about the same time, so the duty at out rises with the code while the centre
of the high time stays put. out has the polarity of in.

Each rail is fed by its own binary current DAC. A local NMOS unit (10 µA from pbias into an 80-fin
diode) biases NMOS legs of 1 to 64 fins that switch into the pgate diode while their bit is high, on
top of a base of 166 fins, so pgate carries 166 + code units. A local PMOS unit (10 µA from nbias)
biases PMOS legs that switch into the ngate diode while their bit is low, on a base of 152 fins, so
ngate carries 152 + (127 − code) units. Both rails have the same mirror depth, and both carry 50 fF
against the kick of the limit devices. The rising rail's base is 14 units above the falling rail's
because a narrow high pulse is lost sooner than a narrow low pulse at ss, and the higher base
raises the duty at every code. A stage's share of the shift goes as one over its limit fins, and the
shares shrink towards the output, where the narrowest pulse passes.

Every local net carries 0.15 fF times cspread and wires, including the stack nodes psource and
nsource and the 14 leg nodes of the DACs.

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
   * - nbias, pbias
     - in
     - shared bias rails (5 µA a fin), feed the PMOS and the NMOS unit
   * - vdd, vss
     - supply
     - 0.7 V, ground

Sizes
-----

All devices have l = 20 nm. The block has 118 BSIM-CMG instances.

.. list-table::
   :header-rows: 1
   :widths: 36 20 44

   * - Device
     - Fins
     - Reason
   * - unit mirrors, unit diodes
     - 2, 80
     - 0.125 µA a fin
   * - legs k, leg switches
     - 2^k, 1 to 8
     - binary weights, drops under 10 mV
   * - base legs (up, down)
     - 166, 152
     - current span 1 to 1.77 over the code
   * - rail diodes
     - 14
     - a limit device of n fins carries n/14 of its rail
   * - limit devices, stages 1 to 13
     - 12, 12, 13, 13, 15, 17, 19, 21, 26, 30, 35, 42, 52
     - tapered share of the shift
   * - restoring inverters, starved switches
     - 4
     - a narrow pulse keeps its full swing
   * - output inverters
     - 4, 4
     - drive the dly input

Testbenches
-----------

``benches/unit/dcc_ends_tb.sp`` drives two copies of dcc at 6 GHz through 4-fin kit inverters with
32 % and 68 % duty, each loaded by the dly input buffer, and steps the shared code pins through every
code from 0 to 15 and from 112 to 127, 1 ns a code. ``benches/unit/dcc_tb.sp`` holds five copies at
32, 40, 50, 60 and 68 % and steps codes 0 to 127 in steps of 8 and every code from 56 to 72. Each deck
checks its stop time and the code on the pins in every window and exits with an error otherwise.
The duty is read on the first high pulse that starts 3.9 periods after a code change, and a code
whose out does not swing over 90 % of vdd is counted as lost. Run them with::

   tools/spice-run CORNER benches/unit/dcc_ends_tb.sp RUNDIR
   tools/spice-run CORNER benches/unit/dcc_tb.sp RUNDIR

Both decks start from ``uic`` because the operating point fails at some corners. The bias and rail
levels are the operating point of each corner, picked by vdd and rspread, and the first code is held
for 12 ns. ss_cold cannot be told from ss by those two and starts 40 mV off on pbias, and ss_rc and
ff_hot start from levels between theirs, 26 mV off. A few millivolts of pbias error move the duty
at the ends of the code by several tenths of a percent, and the bias rails settle over several
nanoseconds.

Results
-------

The plan asks for a range of at least ±20 % of the period at every corner, steps of at most 0.6 %
a code and a centre that moves by at most 0.25 ps a code (architecture, Budgets). Every figure below
comes from the schematic, from ``tools/spice-run CORNER benches/unit/dcc_ends_tb.sp RUNDIR``. The
range is the shift at code 0 of the 68 % input plus the shift at code 127 of the 32 % input, each
against its own input duty, because the 50 % sweep of dcc_tb.sp was not run with this design. The
steps and centre steps are taken between neighbouring codes that keep their pulse.

.. list-table:: ends of the code, 32 % and 68 % inputs (schematic)
   :header-rows: 1

   * - Corner
     - Lost codes, 32 % in
     - Lost codes, 68 % in
     - High pulse at code 0, 32 % in (%)
     - Low pulse at code 127, 68 % in (%)
     - Range (%)
     - Steps (%)
     - Largest centre step (ps)
     - CPU s
   * - tt
     - none
     - none
     - 11.0
     - 8.1
     - 43.4 (-20.1 to +23.3)
     - 0.33 to 0.62
     - 0.21
     - 202
   * - ss
     - none
     - none
     - 8.3
     - 6.2
     - 42.2 (-20.4 to +21.9)
     - 0.29 to 1.55
     - 0.85
     - 191
   * - ff
     - none
     - none
     - 12.7
     - 11.8
     - 39.4 (-18.8 to +20.6)
     - 0.26 to 0.42
     - 0.21
     - 245
   * - ss_cold
     - 0 to 9
     - 115 to 127
     - lost
     - lost
     - 56.2 (-26.6 to +29.6)
     - 0.38 to 1.83
     - 1.07
     - 174
   * - ff_hot
     - none
     - none
     - 16.5
     - 16.6
     - 30.9 (-15.2 to +15.7)
     - 0.23 to 0.31
     - 0.17
     - 202
   * - tt_rc_low
     - none
     - none
     - 14.6
     - 14.6
     - 34.8 (-17.0 to +17.8)
     - 0.25 to 0.36
     - 0.18
     - 199
   * - tt_rc_high
     - 0
     - 118 to 127
     - lost
     - lost
     - 51.3 (-22.9 to +28.4)
     - 0.34 to 2.21
     - 1.35
     - 192
   * - ss_rc
     - none
     - none
     - 16.5
     - 20.4
     - 27.0 (-15.0 to +11.9)
     - 0.20 to 0.28
     - 0.15
     - 202
   * - ff_rc
     - 0 to 5
     - 114 to 127
     - lost
     - lost
     - 55.9 (-24.8 to +31.1)
     - 0.37 to 3.29
     - 2.38
     - 188

Duty loop span
--------------

No code loses its pulse with 32 % and 68 % inputs at tt, ss and ff, so the duty loop's span is the
whole code, 0 to 127 (CODE_LOW and CODE_HIGH of ``rtl/duty_loop.sv``, and ``tisdq-dutyloop loop``).
A decision that would step a phase code below 0 or above 127 ends the step as a failure. At the
crossings that lose end codes (Missed requirements) a loop can still reach a lost code.

Duty loop on the strobe bench
-----------------------------

The strobe bench closes the loop on this dcc and judges the split at the sampler clock pins on the
real DQS path (strobe bench note). The figures below come from the schematic, from one run of
``signoff sim signoff/tisdq.toml strobe --corner CORNER`` at each corner. The lowest phase code is
the lowest code that a chop phase of any loop reached, with every comparator case.

.. list-table:: strobe bench with this dcc (schematic)
   :header-rows: 1

   * - Corner
     - Lowest split (%)
     - Highest split (%)
     - Inputs corrected
     - Loop failures
     - Phase codes reached
     - CPU s
   * - tt
     - 48.96
     - 50.03
     - 5
     - 0
     - 22 to 98
     - 704
   * - ss
     - 47.22
     - 52.03
     - 5
     - 0
     - 38 to 110
     - 659
   * - ff
     - 48.98
     - 50.33
     - 5
     - 0
     - 12 to 100
     - 878

Every loop at every corner stays inside the span, so all five input duties are corrected with the
comparator nominal and at ±3σ. At ff the ±3σ loops at 60 % input reach phase code 12 at dly 256 and
14 at dly 511. At ss the split still misses 48 to 52 % (47.22 % in the 55 % burst at dly 0, 52.03 %
in the 45 % burst at dly 511), for the causes that the strobe bench note gives.

Design failures
---------------

Narrow pulses were lost inside the chain. With 2-fin restoring inverters and switches, each stage
narrowed a pulse of less than about 15 % of the period by more than its share, because the starved
node no longer reached the rail within the pulse and the next edge started from a partial swing. The
loss grew from stage to stage, and with the wire loads on the stack nodes the nine-stage block lost codes
0 to 15 (32 % input) and 113 to 127 (68 % input) at ss and every end code tested at ss_cold,
tt_rc_high and ff_rc (``tools/spice-run CORNER benches/unit/dcc_ends_tb.sp RUNDIR``, schematic). The
restoring inverters and switches now have 4 fins, thirteen stages share the shift, and no end code is
lost at tt, ss and ff (table above).

The testbench start levels at ss and ff lay 15 to 18 mV from the operating point of the bias block,
and the bias rails were still moving when the first codes were read after the 4 ns hold, so the
duty at the first codes drifted against the code. The levels now come from the operating point at
each corner, and the first code is held for 12 ns.

Earlier failures of this block (eight equal stages, an unequal mirror depth on the two rails, equal
bases, and a parameter named limit) are fixed as the sizes above describe.

Missed requirements
-------------------

The crossings with rspread at 1.2 and a cold or typical die lose the end codes. The range follows
one over the rail current, the rail current follows the reference current, and the reference
follows one over rspread, so the range at ss_cold is 1.3 times the range at ss and the range at
ff_rc 1.4 times the range at ff (table above). Every code keeps its pulse with ranges of ±19.7 to
±21.7 % at tt, ss and ff, and codes are lost at ±25.7 % at tt_rc_high and ±28 % at ss_cold and
ff_rc. The crossings with rspread at 0.8 keep every code but reach only ±13.5 to ±17.4 %. Because ff (rspread
0.8) must reach ±20 %, no sizing of this block keeps the end codes at ff_rc (rspread 1.2). A bias
whose current tracks the strobe period, or a reference current that does not follow rspread, is the
repair, and neither is made.

The range at ff is ±19.7 %, 0.3 % short of ±20 %. A larger range loses the 32 % pulse at code 0 at
ss, where a narrow high pulse is lost sooner than at tt and ff.

With 68 % input at ss the step between codes 126 and 127 reaches 1.55 % and the centre step 0.85 ps,
against 0.6 % and 0.25 ps, because the low pulse there is close to the narrowest that the chain
passes. The steps and centre steps of the 40 to 60 % inputs are not measured with this design.

Three attempts were made at the number of corrected input duties at ff (at least 5).

.. list-table::
   :header-rows: 1
   :widths: 34 20 46

   * - Tried
     - Figure at ff
     - Why
   * - rxdqs without degeneration (``tools/bench-run tt RUNDIR benches/strobe.sh --wires 1``)
     - 4 at tt
     - the channel and rxdqs took a 60 % strobe to 63.9 % at gout, and the 60 % loops ran into
       code 12
   * - rxdqs with the degenerated pair (``signoff sim signoff/tisdq.toml strobe --corner ff``)
     - 3
     - the ±3σ loops at 55 % and 60 % input ended at code 12, the low end of a span that kept the
       loop off the codes that the nine-stage block lost
   * - this design, span 0 to 127 (``signoff sim signoff/tisdq.toml strobe --corner ff``)
     - 5 (met)
     - no end code is lost at tt, ss and ff, and the lowest phase code reached is 12

Known gaps
----------

The 50 % sweep (``benches/unit/dcc_tb.sp``) was not run with this design, so the duty at code 64,
the dense steps from 56 to 72 and the supply current are not known for it. Mismatch was not
simulated.
