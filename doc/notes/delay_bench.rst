Delay bench
===========

The delay bench measures every code of the strobe delay line (dly, 512 codes) and of the per-bit
deskew line (dsk, 64 codes) at one corner. A code is changed as the logic changes it, with the
strobe stopped and both edges of its last period through the block, and it is measured on a
restarted 6 GHz strobe.
Each block runs in its own deck with a real source in front of it and its next stage behind it,
so one block's failure does not touch the other's rows. The schedules are written by the bench,
the code pins come from ``tisdq-stim codes`` and every delay from ``tisdq-meas sweep`` (see
measurements.rst).

Decks
-----

Every deck starts from the supply and bias levels (``uic``), because the blocks have no operating
point that ngspice finds at ff. A first deck finds the bias rails of the bias block alone.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Deck
     - Circuit
     - Codes
   * - dly_taps
     - source, dly, dist input stages
     - 0, 64, ..., 448 and 511 on a running strobe, five periods each
   * - dly_0, dly_128, dly_256, dly_384
     - as dly_taps
     - 128 codes each from the one named, with the strobe stopped at every change
   * - dsk_ends
     - source, dist, dsk, ckgen, clock loads
     - 0, 32 and 63 on a running strobe, three periods each
   * - dsk
     - as dsk_ends
     - 0 to 63 with the strobe stopped at every change
   * - ckgen
     - nine copies of ckgen, each with its own driver and clock loads
     - none, 0.9 ns

The source is a 6 GHz strobe with 20 ps edges and 50 % duty through two kit inverters (4 fins).
dly is loaded by copies of the two inverters at the input of dist (4/6 fins, then 12/16 fins into
the 4 fF distribution wire). dsk is driven by dist itself, with its seven idle lines, and drives
ckgen. The dly decks start with sixteen periods that settle the DAC bias from 0 V, the dsk decks
with four.

The four dly decks each start with their own warm-up, so a deck that stops on ``timestep too
small`` runs again at half the step alone. After its warm-up every sweep deck plays one
unmeasured slot (of the code before its first one, or of code 0), so that its first measured code
follows a slot as every other code does. Their waveforms and schedules are then joined end to end
in time (dly.txt and dly.schedule), and the sweep is measured as one.

The dly_taps and dsk_ends decks give the delay of a few codes on a running strobe. A code there is
held for several periods and changed midway between its measured edges. These delays, linear
between their codes, time the stopped-strobe decks.

Stopped-strobe sweep
--------------------

Each code gets two strobe periods, and its second period is the measured one. After the falling
edge of the second period the strobe rests low. The code pins move once both output edges of that
period have crossed (pin ramps of 20 ps centred 20 ps after the estimated output crossing), and the
next rising source edge follows 25 ps later. So a code spends about
T + T/2 + delay + 45 ps in the deck, with T = 166.7 ps.

Note that at low dly codes the chain beyond the selected taps can still carry the last falling
edge when the pins move. The output follows the late tap by several tap delays, so that edge is
then past every tap that the old or the new code selects, and it reaches only tree inputs that
neither code selects.

The first period is needed because the first edges after a rest are not those of a running
strobe. In cut-down runs at ss (a copy of the bench limited to dly codes 0 to 40 and dsk codes 0
to 33, run with ``tools/bench-run ss RUNDIR``, schematic), the first rising edge of dly came
2.4 ps late and its first falling edge 1.6 ps early, while the second edges were within 0.25 ps
of the fourth. In dsk the first edges were up to 1.3 ps off and the second within 0.06 ps.

Seventeen dly codes (0, 32, 64, ..., 480 and 511) and five dsk codes (0, 16, 32, 48 and 63) are
settle codes, which run two more periods. For each of them the bench compares the measured
(second) edge and the first edge with the fourth one, on both directions.

The bench checks its own timing after each sweep. ``dly_change_margin_ps`` and
``dsk_change_margin_ps`` give the least time over the codes from the last output crossing of a
code to the start of the next code's pin ramps, from the schedule and the delay tables. A
negative margin means that a code moved while an edge was still in the block.

Clock loads
-----------

ckgen drives the clock pins of the slice as its load: the even sampler and demux on CK, the odd
ones on CKB, with the wire loads of the slice on CK, CKB, run and the two sampler outputs. The
samplers' inputs sit at 0.43 V (the rxamp output common mode) with 30 mV between them, their trim
codes are 32, and run rises after three periods so that the demuxes start cleared. The duty
detector, which also hangs on CK and CKB in the slice, is not in these decks.

CK to CKB skew
--------------

The ckgen deck holds a nominal ckgen and eight copies flattened by ``tisdq-mismatch`` with seeds 1
to 8, every device's threshold offset drawn at 15 mV over the root of its fin count, as in the
offset bench. Each copy has its own two-inverter driver from the ideal strobe and its own
samplers and demuxes. ``tisdq-meas duty2`` pairs every CK crossing after 0.4 ns with the nearest
opposite CKB crossing, at a 0.5 ps maximum step. The row ckgen_skew (at most 0.5 ps) takes the
largest magnitude over the nine copies.

Measurement
-----------

``tisdq-meas sweep`` takes each code's input edge from its schedule window and follows the output
edge from code to code. A code whose output shows no edge, or two edges of one direction, within
half a period of the expected time is lost. A lost code sets that block's row figures to
``nan``, so the rows fail and the other block's rows are still judged. Range, step and
monotonicity are taken over the rising edges. The duty change is the spread over the codes of the
falling-edge delay less the rising-edge delay, in percent of the period.

Each deck's log is copied to the command output, where signoff judges it for ngspice errors. A
transient deck must print ``tran-end`` with its last time point and stop time as numbers, and the
bench fails when the last time point falls short.

Running the bench
-----------------

You run the bench at one corner from the project root with::

   signoff sim signoff/tisdq.toml delay --corner tt

or outside signoff with ``tools/bench-run tt RUNDIR benches/delay.sh``. The run folder keeps the
decks, logs, waveforms (``*.txt``), schedules and delay tables (``code delay_ps input_ps lost``).

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Meaning
   * - sch_dly_range_ps
     - rising-edge delay of code 511 less that of code 0
   * - sch_dly_step_max_ps
     - largest step over the 511 pairs of adjacent codes
   * - sch_dly_nonmonotonic
     - adjacent pairs whose delay does not increase
   * - sch_dly_lost, sch_dly_kept_*
     - lost codes, and the figures over the codes that passed
   * - sch_dly_first_delay_ps
     - delay of code 0 from the dly input to its output
   * - sch_dly_settle_ps
     - largest difference between the measured edge and the fourth edge of a settle code
   * - sch_dly_first_edge_error_ps
     - the same for the first edge after the rest
   * - sch_dly_duty_change_pct
     - duty change of dly over its 512 codes
   * - sch_dly_taps_duty_change_pct
     - duty change of dly over the nine codes of dly_taps
   * - sch_dsk_*
     - as for dly, over codes 0 to 63
   * - sch_ckgen_skew_ps, sch_ckgen_skew_nominal_ps
     - largest CK to CKB skew over the nine copies, and that of the nominal copy
   * - dly_change_margin_ps, dsk_change_margin_ps
     - least time from an output crossing to the next pin ramps
   * - cpu_dly_s, cpu_dsk_s, cpu_ckgen_s, cpu_s
     - CPU seconds of the dly decks, the dsk decks, the ckgen deck and the bench

Results
-------

Each column is one run of ``signoff sim signoff/tisdq.toml delay --corner CORNER`` (schematic,
wire factor 1) with the cells in ip/ of this branch. ff has not been run with this bench yet.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - sch_dly_range_ps
     - ≥ 90
     - 154.9
     - 189.7
     - not run
   * - sch_dly_step_max_ps
     - ≤ 2
     - 2.19
     - 5.26
     - not run
   * - sch_dly_nonmonotonic
     - 0
     - 4 (see below)
     - 10
     - not run
   * - sch_dly_first_delay_ps
     -
     - 110.1
     - 144.7
     - not run
   * - sch_dly_settle_ps
     -
     - 0.69
     - 1.29
     - not run
   * - sch_dly_first_edge_error_ps
     -
     - 1.65
     - 5.48
     - not run
   * - sch_dly_duty_change_pct
     -
     - 1.91
     - 5.76
     - not run
   * - sch_dly_taps_duty_change_pct
     -
     - 0.99
     - 4.92
     - not run
   * - sch_dsk_range_ps
     - ≥ 48
     - 80.9
     - not run
     - not run
   * - sch_dsk_step_max_ps
     - ≤ 1.5
     - 1.44
     - not run
     - not run
   * - sch_dsk_nonmonotonic
     - 0
     - 0
     - not run
     - not run
   * - sch_dsk_settle_ps
     -
     - 0.20
     - not run
     - not run
   * - sch_dsk_first_edge_error_ps
     -
     - 3.28
     - not run
     - not run
   * - sch_dsk_duty_change_pct
     - 0.5 (plan)
     - 0.42
     - not run
     - not run
   * - sch_ckgen_skew_ps
     - ≤ 0.5
     - 0.38
     - not run
     - not run
   * - sch_ckgen_skew_nominal_ps
     -
     - 0.19
     - not run
     - not run
   * - dly_change_margin_ps, dsk_change_margin_ps
     - > 0
     - 8.2, 9.6
     - 8.3, not run
     - not run
   * - cpu_dly_s, cpu_dsk_s, cpu_ckgen_s
     -
     - 1,136, 265, 118
     - about 1,170 for dly, dsk and ckgen not run
     - not run
   * - cpu_s
     - 900 (budget)
     - 1,519
     - not run
     - not run

The tt column was run before each deck got its unmeasured slot after the warm-up. Its four steps
back lie between the first code of a dly deck and the next one (0 to 1, 128 to 129, 256 to 257
and 384 to 385, by 0.04 to 0.13 ps). Codes 0, 128, 256 and 384 read 0.11 to 0.13 ps late against
their fourth edge, while the other settle codes were within 0.05 ps, which accounts for these
steps. With the slot in place a cut-down run at tt (codes 0 to 5, ``tools/bench-run tt RUNDIR`` on
a copy of the bench) gave no step back, but at ss the same codes still step back by 0.03 to
0.10 ps (see below). The largest step at tt, 2.19 ps, lies at
the tap boundary from code 255 to 256, where both trees and every DAC cell switch.

The ss column comes from a run of the committed bench whose dly decks all ran, but whose join of
the four dly waveforms stopped on ``time does not increase``. The offsets between the decks had
been summed to six digits, so a deck could start a little before the previous one ended. They are
now summed to twelve digits, and the dly figures at ss were measured again from the same
waveforms by the bench's own steps, with its ngspice calls left out (schematic). The dsk and ckgen
decks did not run at ss. The CPU time given for ss is the ``time`` of that run, which covers the
bias, dly_taps and dly decks. At ss the largest step, 5.26 ps, again lies at the boundary from code 255 to
256, and the ten steps back (codes 1, 129, 130, 257, 258, 385, 386, 416, 449 and 481, by 0.002 to
0.21 ps) lie in the first fine codes of the even taps and near the top of the line. The highest
codes are not settled on their second period at ss. Codes 448, 480 and 511 read 0.51, 0.68 and
1.29 ps late against their fourth edge, while the lower settle codes were within 0.23 ps.

The settling errors of dly come mostly from the falling edge at the upper taps (0.69 ps at code
288 at tt), while its rising edges were within 0.15 ps. The first edge after the rest is off by
up to 1.6 ps in dly and 3.3 ps in dsk at tt, which is why every code is measured on its second
period. With the 1.5 fF loads of the earlier bench the same ckgen copies gave 0.32 ps at tt, against
0.38 ps with the samplers and demuxes.

Cost
----

At tt the bench simulated 278 ns of dly decks with 291 instances, 31 ns of dsk decks with 499
instances and 0.9 ns of the ckgen deck with 2,811 instances at a 0.5 ps step. By the sizing rule
of about 0.04 CPU s an instance-ns at a 1 ps step that is about 4,100 CPU s a corner, against a
budget of 900 s in the CI run where every bench runs side by side. On this machine, shared with
other runs, it took 1,519 CPU s at tt, and its dly decks about 1,170 CPU s at ss. The bench does
not fit its budget.

The dly decks take about four fifths of it. A code costs T + T/2 + its delay + 45 ps of simulated
time, 0.54 ns on average at tt, where the earlier bench gave it one period (0.17 ns) and measured
it unsettled. The cost of the dly decks scales with the instance count of dly and with its
delay. A dly of 175 devices with the same delays would bring the bench to about 2,900 s by the
same rule, and every picosecond of dly delay saved at every code takes 0.5 ns off the sweep.

Problems met on the way
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Problem and cause
     - Fix
   * - The first full tt run stopped in the measurement, because two rows of the dly table had
       the same time. ngspice cut its step below a femtosecond at a code edge, and seven digits
       could not tell the points apart.
     - The tables are written with twelve digits.
   * - The earlier bench stepped a code every period on a running strobe and placed each dly
       change for a 75 ps passage through the coded part. Tap c + 1 needs about 110 ps at ss, so
       the changes met edges inside the pass-gate trees, and the code after a tap boundary read
       up to 11.5 ps early at ss.
     - Every code now changes with the strobe stopped and the block empty.
   * - The whole dly sweep in one deck stopped on timestep too small at 244 ns of 259 ns at tt,
       at the start of a code ramp, and had to run again at a 0.5 ps step.
     - The sweep runs in four decks, and only the one that stops runs again.
   * - With one period a code after the rest, the first rising edge of dly came 2.4 ps late at
       ss. In a trial with the strobe resting high it was the falling edge that came up to 6 ps
       late.
     - Every code gets a lead period and is measured on the second one.
