Delay bench
===========

The delay bench measures every code of the strobe delay line (dly, 512 codes) and of the per-bit
deskew line (dsk, 64 codes) at one corner, and the CK to CKB skew of ckgen. A code is changed as
the logic changes it, with the strobe stopped and the block empty, and it is measured on the
second period of a restarted 6 GHz strobe. Each block runs in its own decks with a real source in
front of it and its next stage behind it, so one block's failure does not touch the other's rows.
The code pins come from ``tisdq-stim codes`` and every delay from ``tisdq-meas sweep`` (see the
Measurements and stimulus note). Every figure below is from the schematic (transistors in
ngspice).

Decks
-----

.. list-table::
   :header-rows: 1
   :widths: 22 32 30 16

   * - Deck
     - Circuit
     - Codes
     - Maximum step
   * - dly_taps
     - source, dly, dist input stages
     - 0, 64, ..., 448 and 511 on a running strobe, five periods each
     - 2 ps
   * - dly_0, dly_128, dly_256, dly_384
     - as dly_taps
     - 128 codes each, strobe stopped at every change
     - 2 ps
   * - dsk_ends
     - source, dist, dsk, ckgen, samplers and demuxes
     - 0, 32 and 63 on a running strobe, three periods each
     - 1 ps
   * - dsk
     - as dsk_ends
     - 0 to 63, strobe stopped at every change
     - 1 ps
   * - ckgen
     - nine copies of ckgen, each with its own driver, samplers and demuxes
     - none, 0.9 ns
     - 0.5 ps

The source is a 6 GHz strobe with 20 ps edges through two kit inverters (4 fins). dly drives
copies of the two inverters at the input of dist (4/6 fins, then 12/16 fins into 4 fF). dsk is
driven by dist with its seven idle lines and drives ckgen, whose CK and CKB pins carry the even
and odd sampler and demux, as in the slice. Every deck starts from the supply and bias levels
(``uic``), because the blocks have no operating point that ngspice finds at ff. A deck that stops
on ``timestep too small`` runs again at half its step, which is why the dly sweep is split in
four decks. Each dly deck starts with sixteen warm-up periods and twenty unmeasured slots of the
codes before its first one (of code 0 in dly_0), and the dsk deck with four periods and one slot
of code 0.

Stopped-strobe sweep
--------------------

Each code gets two strobe periods and is measured on the second. After the falling edge of that
period the strobe rests low until both output edges have crossed. The code pins then ramp (20 ps,
centred 20 ps after the estimated crossing) and the next rising source edge follows 25 ps later,
so a code spends about 1.5 T + delay + 45 ps in the deck (T = 166.7 ps). The estimates come from
dly_taps and dsk_ends. The first period is needed because the first edges after a rest are up to
2.4 ps off in dly and 3.3 ps in dsk.

Seventeen dly codes (0, 32, ..., 480 and 511) and five dsk codes (0, 16, 32, 48 and 63) run two
more periods. The settle figure compares the measured edge with the fourth one, and the first-edge
figure the first edge with the fourth, over both directions. ``dly_change_margin_ps`` and
``dsk_change_margin_ps`` give the least time from the last output crossing of a code to the start
of the next pin ramps. A negative margin means that a code moved while an edge was in the block.

The line is still settling when a dly deck starts. After the sixteen warm-up periods the delay
of code 0 in dly_taps still falls by 0.085 ps a period at tt and 0.1 ps at ss, with a time
constant of about 2 ns. The first code of each dly deck therefore reads late, and the error falls
by a fifth to a quarter from one code to the next. In cut-down runs at ss (schematic) code 256
read 1.08 ps later as the first code of its deck than twelve codes into a deck. With twenty
unmeasured slots of the codes before it (236 to 255) it read 1.14 ps earlier than as the first
code, and codes 256 to 275 came within 0.01 to 0.06 ps of their mid-deck delays. These are the
twenty slots that every dly deck now plays.

The ckgen deck holds a nominal ckgen and eight copies flattened by ``tisdq-mismatch`` with seeds 1
to 8 (threshold sigma 15 mV over the root of the fin count). ``tisdq-meas duty2`` pairs every CK
crossing after 0.4 ns with the nearest opposite CKB crossing, and sch_ckgen_skew_ps is the largest
magnitude over the nine copies.

A code whose output shows no edge, or two edges of one direction, within half a period of the
expected time is lost, and a lost code sets its block's rows to ``nan``. The ranges are taken over
the rising edges. The dly step and monotonicity rows hold the worse of the rising and the falling
edge, because the falling edge of dly becomes the CKB rise that samples the odd bit. The dsk step
and monotonicity rows are taken over the rising edges alone. The duty change is the spread over
the codes of the
falling-edge delay less the rising-edge delay, in percent of the period. A deck must print
``tran-end`` with its last time point and stop time, and the bench fails when it falls short.

Simulation step
---------------

Nearly every time point sits at the maximum step, so the step sets both the cost and the timing
error of a deck. Each step was compared on a cut-down copy of the bench (dly codes 0 to 11, 244 to
267 and 496 to 511, each deck measured alone, and dsk codes 16 to 40), run with
``tools/bench-run CORNER RUNDIR bash COPY``. The figures are old step against new.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change and figure
     - ss
     - tt
   * - dly 1 to 2 ps: largest change of a rising step
     - 0.017 ps
     - 0.051 ps
   * - dly 1 to 2 ps: step at 255 to 256
     - 3.492 to 3.503 ps
     - −0.410 to −0.399 ps
   * - dly 1 to 2 ps: settle error, largest
     - 0.857 to 0.908 ps
     - 0.288 to 0.273 ps
   * - dly 1 to 2 ps: steps back
     - 2 to 2
     - 2 to 2
   * - dly 1 to 2 ps: CPU s of the dly decks
     - 229 to 117
     - 227 to 152
   * - dsk 1 to 2 ps: sch_dsk_step_max_ps
     - 1.952 to 1.960
     - 1.444 to 1.491
   * - ckgen 0.5 to 1 ps: sch_ckgen_skew_ps
     - 0.434 to 0.418
     - 0.381 to 0.365

Delays grow with the step (by 0.02 to 0.5 ps at 2 ps), nearly alike for neighbouring codes, so
ranges and steps move far less than the delays. The dly decks run at 2 ps, because their rising
steps moved by a fifth of a code step at most. Falling edges move more. In a cut-down run at ff
(codes 0 to 11 and 404 to 427) a falling step moved 0.13 ps and the settle error of code 416 went
from 0.36 to 0.47 ps, while the rising steps moved 0.031 ps at most. The step row, which holds the
worse edge, reads 1.03 ps at tt and 1.53 ps at ff against 2 ps, so a falling step error of
this size does not decide it there. Its falling-edge figure at 2 ps was not compared with 1 ps
over the whole sweep. The ckgen step was not changed, because its row sits within 0.07 ps of its
limit at ss. The dsk step was not changed either, and its comparison above was made on an earlier
dsk cell, whose step row then sat within 0.06 ps of its limit at tt. The truncation error never
holds the step, since a ``trtol`` of 1 instead of 7 gave
the same dsk figures at 2 ps to six digits.

Running the bench
-----------------

You run the bench at one corner from the project root with::

   signoff sim signoff/tisdq.toml delay --corner tt

or outside signoff with ``tools/bench-run tt RUNDIR benches/delay.sh``. The run folder keeps the
decks, logs, waveforms, schedules and delay tables (``code delay_ps input_ps lost``).

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Meaning
   * - sch_dly_range_ps
     - rising-edge delay of code 511 less that of code 0
   * - sch_dly_step_max_ps
     - largest step over the 511 pairs of adjacent codes, the worse edge
   * - sch_dly_nonmonotonic
     - adjacent pairs whose delay does not increase, the worse edge
   * - dly_rise_step_max_ps, dly_fall_step_max_ps, dly_rise_nonmonotonic, dly_fall_nonmonotonic
     - the same for each edge
   * - sch_dly_lost, sch_dly_kept_*
     - lost codes, and the rising-edge figures over the codes that passed
   * - sch_dly_first_delay_ps
     - delay of code 0 from the dly input to its output
   * - sch_dly_settle_ps, sch_dly_first_edge_error_ps
     - settle and first-edge errors, largest over the settle codes
   * - sch_dly_duty_change_pct, sch_dly_taps_duty_change_pct
     - duty change over the 512 codes, and over the nine codes of dly_taps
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

The figures are those of the delay bench in the clean-clone CI run of commit 8f78dd6
(``signoff run``, schematic, wire factor 1), with the present cells in ip/.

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
     - 138.8
     - 182.8
     - 111.1
   * - sch_dly_step_max_ps
     - ≤ 2
     - 1.03
     - 3.53
     - 1.53
   * - dly_rise_step_max_ps, dly_fall_step_max_ps
     -
     - 0.53, 1.03
     - 3.52, 3.53
     - 0.78, 1.53
   * - sch_dly_nonmonotonic
     - 0
     - 5
     - 2
     - 7
   * - dly_rise_nonmonotonic, dly_fall_nonmonotonic
     -
     - 3, 5
     - 2, 2
     - 3, 7
   * - sch_dly_first_delay_ps
     -
     - 91.3
     - 122.2
     - 68.3
   * - sch_dly_settle_ps
     -
     - 0.48
     - 1.03
     - 0.47
   * - sch_dly_first_edge_error_ps
     -
     - 1.26
     - 2.63
     - 0.59
   * - sch_dly_duty_change_pct
     -
     - 1.95
     - 4.93
     - 1.84
   * - sch_dly_taps_duty_change_pct
     -
     - 0.85
     - 2.62
     - 0.83
   * - sch_dsk_range_ps
     - ≥ 48
     - 63.4
     - 83.4
     - 50.7
   * - sch_dsk_step_max_ps (rising edge)
     - ≤ 1.5
     - 1.06
     - 1.38
     - 0.84
   * - sch_dsk_nonmonotonic (rising edge)
     - 0
     - 0
     - 0
     - 0
   * - sch_dsk_settle_ps
     -
     - 0.03
     - 0.50
     - 0.01
   * - sch_dsk_first_edge_error_ps
     -
     - 0.64
     - 2.96
     - 0.12
   * - sch_dsk_duty_change_pct
     - 0.5 (plan)
     - 0.15
     - 0.58
     - 0.19
   * - sch_ckgen_skew_ps
     - ≤ 0.5
     - 0.38
     - 0.43
     - 0.32
   * - sch_ckgen_skew_nominal_ps
     -
     - 0.19
     - 0.17
     - 0.18
   * - dly_change_margin_ps
     - > 0
     - 8.1
     - 8.3
     - 7.3
   * - dsk_change_margin_ps
     - > 0
     - 10.0
     - 10.1
     - 9.8
   * - cpu_dly_s
     -
     - 939
     - 947
     - 909
   * - cpu_dsk_s
     -
     - 305
     - 341
     - 299
   * - cpu_ckgen_s
     -
     - 115
     - 116
     - 120
   * - cpu_s
     - 900 (budget)
     - 1,359
     - 1,404
     - 1,329

With one lead slot a deck, ``signoff sim signoff/tisdq.toml delay --corner CORNER`` gave these
dly figures at tt, ss and ff, each over the rising edges alone:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - sch_dly_range_ps
     - 138.4
     - 181.9
     - 111.0
   * - sch_dly_step_max_ps
     - 0.90
     - 4.65
     - 0.64
   * - sch_dly_nonmonotonic
     - 6
     - 12
     - 3
   * - sch_dly_first_delay_ps
     - 91.8
     - 123.1
     - 68.4
   * - cpu_s
     - 1,167
     - 1,294
     - 1,174

Those figures match the clean-clone CI run of the bench at 1 ps within 0.5 ps for the range and
0.04 ps for the step, with the same steps back. The lead slots took away the steps back at codes
1, 2, 129, 130, 257, 258, 385 and 386 at ss, which followed the late first code of a deck, and
brought the step from code 255 to 256 at ss from 4.65 to 3.52 ps. At tt they took away the
steps back at codes 1, 129, 257 and 385, brought out the step back of 0.40 ps from code 255 to
256, and brought the largest step from 0.90 to 0.53 ps. No deck stopped on ``timestep too small``.

The design still fails these rows and figures:

- dly steps back on its rising edge at tt at the tap boundaries into codes 192, 256 and 320 (by
  0.29, 0.40 and 0.08 ps), at ss at codes 416 and 449 (by 0.01 and 0.17 ps) and at ff into codes
  64, 256 and 448. Its falling edge steps back at tt into codes 64, 128, 320, 384 and 448 (by 0.36
  to 0.60 ps), at ss into codes 288 and 511, and at ff at every tap boundary (by 0.45 to 1.53 ps).
  It steps 3.52 ps rising at ss from code 255 to 256, where both trees and every DAC cell switch,
  and 3.53 ps falling from code 127 to 128. The causes and the attempts are in the dly note.
- The dsk step and monotonicity rows hold the rising edge alone (signoff/pending, dsk-fall-edge).
- dsk code 63 at ss reads its falling edge 0.50 ps late on its second period against its fourth,
  and its rising edge 2.96 ps late on its first period, while its measured rising edge lies within
  0.01 ps of the fourth. The falling edge of the top dsk codes is not settled when it is measured
  at ss.
- The settle error of dly at ss, 1.03 ps, lies at the falling edge of code 288, and the highest
  codes are not settled on their second period there (0.36 to 0.49 ps on the rising edge).

Cost
----

At tt the bench simulates 299 ns of dly decks with 291 instances at 2 ps, 31 ns of dsk decks with
499 instances at 1 ps and 0.9 ns of the ckgen deck with 2,811 instances at 0.5 ps. In the
clean-clone CI run of commit 8f78dd6 it took 1,359 (tt), 1,404 (ss) and 1,329 (ff) CPU s, against
1,612 to 1,657 in the clean-clone CI run of commit b5fdc7b with its dly decks at 1 ps and one lead
slot. The lead slots add about 35 ns of dly decks a corner (about 100 CPU s). The bench is still
over its budget of 900 CPU s a corner in the CI run, where every bench runs side by side.

What else was tried, each on the cut-down copy of Simulation step:

- dsk decks at 2 ps: cpu_dsk_s 137 to 76 s at tt, not taken because of its step row (Simulation
  step).
- ckgen deck at 1 ps: cpu_ckgen_s 112 to 62 s at tt, not taken because of its skew row.
- dly decks at 3 ps with the ckgen deck at 2 ps: cpu_dly_s 117 s at 2 ps to 102 s at ss, but the
  falling steps moved 0.24 ps, the settle error of code 511 went from 0.25 to 0.52 ps and
  sch_ckgen_skew_ps from 0.434 to 0.365 ps, so neither was taken.
- KLU for Sparse: 264 CPU s against 264 at ss with the same figures, so Sparse was kept.
- Shorter warm-ups: not taken, because the line is still settling at the end of the warm-up
  (Stopped-strobe sweep).

With all three rejected steps the bench would come to about 1,000 CPU s a corner here. Its cost
follows the instance count of dly, which holds 284 devices against about 150 planned, and the
line's delay, since every code needs a lead period, a measured period and the line's delay after
a stopped strobe.

Problems met on the way
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Problem and cause
     - Fix
   * - Two rows of the dly table had the same time, because ngspice cut its step below a
       femtosecond at a code edge and seven digits could not tell the points apart.
     - The tables are written with twelve digits.
   * - A code stepped every period on a running strobe met edges inside the pass-gate trees, and
       the code after a tap boundary read up to 11.5 ps early at ss.
     - Every code changes with the strobe stopped and the block empty.
   * - The whole dly sweep in one deck stopped on timestep too small at 244 ns of 259 ns at tt.
     - The sweep runs in four decks, and only the one that stops runs again.
   * - With one period a code after the rest, the first rising edge of dly came 2.4 ps late at
       ss.
     - Every code gets a lead period and is measured on the second one.
   * - The join of the four dly waveforms stopped on time does not increase, because the deck
       offsets were summed to six digits.
     - They are summed to twelve digits.
   * - The first code of each dly deck read up to 1.08 ps late at ss, because the line was still
       settling after the warm-up. It made the 4.65 ps step at ss and eight of its twelve steps
       back.
     - Twenty unmeasured slots of the preceding codes start each dly deck.
