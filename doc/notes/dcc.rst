dcc, the duty-cycle corrector
=============================

dcc sets the duty of the strobe (high time over period) from a 7-bit code d6..d0. The strobe
passes eight restored stages, each a plain inverter followed by a current-starved inverter. In
every starved inverter a limit PMOS sets the rising edge and a limit NMOS sets the falling edge.
All limit PMOS gates sit on one rail (pgate) whose current rises with the code, and all limit NMOS
gates sit on another (ngate) whose current falls with it, because the NMOS rail is fed from the
complement of the code. A higher code therefore moves every rising edge earlier and every falling
edge later by about the same time, so the duty at out rises with the code while the centre of the
high time stays put. Code 64 leaves the duty close to that of in, and out has the polarity of in.

Operation
---------

The shift is split over eight stages so that each starved node moves its edge by only a few
picoseconds. Its ramp then stays short enough that a 32 % or 68 % strobe keeps its duty through
the chain at code 64, and the plain inverter of the next stage restores a sharp edge. With two starved stages in a row
and no restoring inverters, a 31.5 % input left at 14.6 % at code 64 (see the failures below).

The code is turned into the two rail currents by a current-steering DAC. A local reference (10 µA
from pbias into an 80-fin diode) sets a unit of 0.125 µA a fin. Binary legs of 1 to 64 fins mirror
it, and each leg is steered by its bit, through an NMOS switch to the pgate sum when the bit is
high or through a PMOS switch to the down sum when it is low. Each sum also carries a fixed base of
200 units, so pgate carries 200 + code units and down carries 327 − code units. The down sum is
mirrored 1:1 into the ngate diode. Every limit device has 5 fins against a 14-fin diode, so it
carries 5/14 of its rail's sum.

The delay of a starved edge goes as one over the limit current, so the base sets the curvature of
the duty against the code. With 200 units the current spans 1 to 1.64 over the code and the steps
at the ends are about 1.3 times the step at the middle. Because both rails come from the same
reference current, the gain moves only a little between corners.

Every leg has a cascode whose gate (cascode) comes from a 10 µA diode. The legs run in weak
inversion, where drain-induced barrier lowering is strong, and the two sums sit tens of mV apart,
so without the cascodes a leg gave a different current to each sum. Both rails carry 50 fF to
their supply. The limit devices of eight stages kick the rails at every edge, and the rectified
ripple otherwise made steps of 0 to 0.7 % between neighbouring codes.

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
     - shared NMOS bias rail (unused inside, kept for the common port list)
   * - pbias
     - in
     - shared PMOS bias rail (5 µA a fin), feeds the local reference and the cascode gate
   * - vdd
     - supply
     - 0.7 V
   * - vss
     - supply
     - ground

Sizes
-----

All devices have l = 20 nm.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Device
     - Fins
     - Reason
   * - limit devices (Nlimit_p, Nlimit_n)
     - 5
     - eight stages give about 45 % of duty over the code at tt
   * - starved switches (Nswitch_p, Nswitch_n)
     - 2
     - small against the limit devices, so the limit current sets the edge
   * - restoring inverters (Nbuffer_p, Nbuffer_n)
     - 2
     - drive one starved stage
   * - output inverters (Ndrive, Nout)
     - 2, then 4
     - drive the 4-fin dly input
   * - reference mirror and cascode mirror (from pbias)
     - 2 each
     - 10 µA each
   * - reference diode and its cascode
     - 80
     - 0.125 µA a fin in weak inversion
   * - leg k and its cascode
     - 2^k
     - binary weights, 0.125 µA to 8 µA
   * - steering switches
     - 1, 2 for bit 5, 4 for bit 6
     - pass 8 µA at the MSB with a small drop
   * - base legs and their cascodes
     - 200
     - 25 µA base in each sum
   * - base switches
     - 12
     - same drop as the bit switches at 25 µA
   * - rail diodes and the down-to-ngate mirror
     - 14
     - a limit device carries 5/14 of the sum
   * - Ccascode, Cpgate, Cngate
     - 20 fF, 50 fF, 50 fF
     - hold the rails against the switching kick

Testbench
---------

benches/unit/dcc_tb.sp steps the code from 0 to 127 inside one transient. The code pins come from
PWL sources with 20 ps edges that count up one code every four strobe periods (667 ps). Each
input is a 6 GHz pulse source with 15 ps edges through a 4-fin kit inverter, and each out drives a
4-fin inverter followed by a second one, as the dly input would. Every copy of dcc hangs on its
own 0 V ammeter from vdd. The 32, 50 and 68 % copies run at every corner and the 40 and 60 %
copies at tt only. Run it with::

   tools/spice-run tt benches/unit/dcc_tb.sp work/dcc/tt

The operating point does not converge at ff, so the transient starts from zero (uic) and the code
counter waits 12 ns for the bias rails to settle. ff also needs a 1 ps maximum step, and the deck
picks it from vdd. For each code the duty is measured from the first rising out edge at least 1.75
periods after the change to the next falling edge, which always comes before the next change. The
centre is the mean of those two edge times.
A code whose out does not swing over 90 % of vdd in that period is counted as lost and left out of
the step figures.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning
   * - duty_in_<d>
     - measured duty at in
   * - duty_code0_<d>, duty_code64_<d>, duty_code127_<d>
     - duty at out at codes 0, 64 and 127
   * - range_<d>
     - duty at code 127 minus code 0 (a fraction of the period)
   * - step_max_ps_<d>, step_min_ps_<d>
     - largest and smallest change of high time between neighbouring codes
   * - centre_step_max_ps_<d>
     - largest move of the mean edge time between neighbouring codes
   * - swing_min_<d>, lost_codes_<d>
     - smallest swing over vdd, and codes that do not swing fully
   * - idd_ua, power_uw
     - average supply current and power of the 50 % copy over the code sweep

Results
-------

All figures below come from benches/unit/dcc_tb.sp with the ip/dcc.sp netlist. Duties are
fractions of the 166.7 ps period, and a step is the change of high time between neighbouring
codes. A code is lost when out does not swing over 90 % of vdd in the measured period.

At ff with a 50 % input, the duty runs from 23.9 % at code 0 to 76.0 % at code 127, a range of
52 % (±26 %). Every step lies between 0.60 ps and 0.89 ps, the duty rises at every code, and the
mean edge time moves by at most 0.14 ps a code. Code 64 gives 50.4 %. With 32 % and 68 % inputs
the duty reaches 57.7 % and 42.6 % at the far ends of the code, so 50 % is covered at both, but the
near ends lose their pulses (see below).

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (%)
     - Lost codes
     - Duty over full-swing codes (%)
     - Code 64 (%)
     - Step (ps)
     - Centre step (ps)
   * - ss
     - 31.6
     - 0 to 27
     - 9.2 to 50.6
     - 28.7
     - 0.19 to 1.96
     - 0.76
   * - ss
     - 67.6
     - 119 to 127
     - 41.5 to 92.2
     - 66.1
     - 0.48 to 2.69
     - 3.17
   * - ff
     - 31.6
     - 0 to 23
     - 6.2 to 57.7
     - 32.2
     - 0.62 to 2.45
     - 1.05
   * - ff
     - 49.6
     - none
     - 23.9 to 76.0
     - 50.4
     - 0.60 to 0.89
     - 0.14
   * - ff
     - 67.6
     - 109 to 127
     - 42.6 to 93.9
     - 68.5
     - 0.61 to 2.34
     - 0.99

The ss rows come from a run of the same circuit and timing in which the 50 % copy was left out,
so ss has no 50 % figure yet. The ff run took 1212 CPU seconds.

The tt run took 1291 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (%)
     - Lost codes
     - Duty over full-swing codes (%)
     - Code 64 (%)
     - Step (ps)
     - Centre step (ps)
   * - tt
     - 39.6
     - none
     - 5.8 to 63.7
     - 39.9
     - -1.01 to 3.65
     - 0.95
   * - tt
     - 49.6
     - none
     - 24.9 to 73.9
     - 49.9
     - 0.54 to 1.09
     - 0.48
   * - tt
     - 59.6
     - none
     - 35.5 to 87.8
     - 59.9
     - 0.53 to 1.47
     - 0.49
   * - tt
     - 31.6
     - 0 to 23
     - 7.8 to 55.6
     - 31.7
     - -1.36 to 2.16
     - 0.99
   * - tt
     - 67.5
     - 111 to 127
     - 43.5 to 93.3
     - 68.0
     - 0.48 to 2.58
     - 1.02

The supply current of the 50 % copy, averaged over the code sweep, is 181 µA at ff (133 µW) and
170 µA at tt (119 µW). About 120 µA of it is the static DAC and rail current, which does not
depend on the strobe.

Design failures
---------------

Slow ramps distorted the input duty. The first cut had two starved inverters in a row and no
restoring inverters, with the full range in those two stages. Their ramps were longer than the
high time of a 32 % strobe, so a 31.5 % input left at 14.6 % at code 64, and pulses were lost at
both ends of the code. The shift is now spread over eight stages, each behind a plain inverter.

The step at code 64 was short. With the binary legs in weak inversion and no cascodes, each leg
gave a different current to the pgate and down sums, which sit tens of mV apart. Over eight codes
the step into code 64 was 1.4 % against 2.0 % elsewhere. Every leg, the base legs and the
reference now have cascodes from a local 10 µA diode.

The PMOS steering switches starved the base legs. With one fin and about 0.36 V of gate drive they
could not pass the 25 µA base, and its cascode drain fell to 10 mV. The switches are now sized by
the current they carry (12 fins for the base, 4 for bit 6, 2 for bit 5).

Neighbouring steps alternated between 0.1 % and 0.7 %. The limit devices of eight stages kick the
rails at every strobe edge, and the ripple (about 2.5 mV on pgate) rectified into a code-dependent
shift. The rails now carry 50 fF each, which cut the spread of steps to 0.3 % to 0.5 % in a test
over 16 codes.

A base of 127 units gave too much gain at the ends. The current then spans 1 to 2 over the code,
the slow edge grows past the narrow pulses, and at 50 % input the lowest codes lost their output
pulse. A base of 200 units (1 to 1.64) keeps the ends inside the steps.

The operating point does not converge at ff. Dynamic and true gmin stepping and source stepping
all fail with the block in the testbench, although the block alone converges. The deck therefore
starts from zero and waits 12 ns, which is how long the shared bias rails (2 kΩ and 200 fF fed from
the 20 µA reference) take to settle. At ff a 2 ps maximum step stops with a time step too small,
so ff runs at 1 ps.

The first testbench read edges in flight. With three periods a code, the falling edge of a wide
pulse left the chain after the next code change, and the rails were kicked while it was in flight.
This gave steps that alternated with bit 0 near the top of the code and a drop of 2.2 ps at code
127 at tt. Each code now lasts four periods, and the measured pulse starts 1.75 periods after the
change, so it ends before the next one.

Known gaps
----------

Pulses are lost at the near ends of the code with 32 % and 68 % inputs. A 32 % input loses
its output at codes 0 to 23 (tt), 0 to 27 (ss) and 0 to 23 (ff), and a 68 % input at codes 111 to
127 (tt), 119 to 127 (ss) and 109 to 127 (ff). There the starved edges, which are slow at that end
of the code, no longer fit in the narrowing pulse, and the stages shrink it to nothing. The
requirement of a full-swing output at every code is therefore not met. The lost codes lie at the
opposite end from the codes that bring each input to 50 %. More stages, each moving its edge less, would push the loss further out
at the cost of CPU time in every bench.

At ss a 32 % input reaches only 50.6 % at code 127, which leaves no room for the detector's
offset. The tt and ff runs reach 55.6 % and 57.7 %.

Close to the lost codes the gain rises, and steps reach 2.0 ps to 2.7 ps with 32 % and 68 % inputs,
with centre steps up to 3.2 ps. At ff with a 50 % input, every step is under 1 ps and every
centre step under 0.25 ps. At tt with a 50 % input the largest step is 1.09 ps and the largest
centre step 0.48 ps, both at the step from code 0 to 1 right after the bias start-up. The next
largest are 0.88 ps and 0.31 ps, at code 2, so the centre limit is missed at tt. At 40 % input
the steps near code 0 (duty near 6 %) reach 3.65 ps, and the duty falls by 1.0 ps at one code.

The ss run has no 50 % input.

The testbench starts from zero because the operating point does not converge at ff. A larger
bench that includes dcc may meet the same problem.

nbias is not used inside the block. Mismatch was not simulated.
