strobe, the duty loop testbench
===============================

The strobe bench closes the duty-correction loop at one corner and judges it on the real DQS path.
It measures the duty detector's thresholds, calibrates the transistor strobe path with the pad
waveform replayed, takes the dcc table near the codes in use, runs the logic's duty step on that
table, and then reads one BL16 burst for each check pair (an input duty and a dly code) through the
DRAM drivers, the long DQS channel, pads and termination. The split at the sampler clock pins over
every data period of those bursts is the figure that the specification limits to 48 to 52 %.

How the bench works
-------------------

``benches/strobe.sh`` runs its decks at the corner that signoff hands it, one ngspice at a time.

1. The bias deck finds the operating point of the bias block. Its rail levels become the
   ``.nodeset`` of every later deck.
2. The detector deck (``benches/lib/detector.sh``, which the lane bench also uses) holds three
   copies of dutydet on the same inputs. ck and ckb sit around vdd/2 behind 50 Ω, and their
   difference ramps from −45 mV to +45 mV and back over 14 decisions each way, while clk runs at
   750 MHz and chop changes after every decision. One copy is nominal, and the others carry a
   threshold shift of +3σ and −3σ. ``tisdq-dutyloop threshold`` takes each chop phase's threshold
   as the mean input difference over its flips, expressed as a CK duty, 50 % + (ck − ckb)/(2·vdd).
3. The pad deck drives DQS_t and DQS_c from two drv40 through DRAM pads, the long DQS channel,
   controller pads and termination into rxdqs. The drivers leave high impedance, hold the static
   preamble for 4 periods and then toggle 50, 45, 40, 55 and 60 %, 16, 12, 12, 20 and 12 periods
   long. One period of ft and fc is recorded at the end of each duty.
4. The calibration deck is the lane's strobe path from rxdqs to the sampler clock pins: gate with
   en and cont high, dcc, dly, dist, dsk at code 32 and ckgen, with both samplers, a copy of each
   demux's clock buffers with the 24 clock gates they drive, and dutydet on CK and CKB. Ideal
   sources on ft and fc replay the recorded periods. Each input duty runs 4 periods at dly 256 at
   the code that 3.5 codes a point of input error predicts, moved by −6, −3, 0, +3 and +6 codes in
   turn so that dout spans a few points. Each check pair away from dly 256 then runs 9 periods at
   its own dly code and the same dcc code. A straight-line fit of the CK duty against the dout
   duty gives the gain of the path behind dcc (path_gain).
5. The table deck holds one dcc a duty, each driven at the gout duty of the calibration through a
   4-fin kit inverter and loaded by the dly input. Each copy steps through the codes around every
   code that the calibration points to (at dly 256 and at the duty's check pair), 5 periods a code,
   and the duty is read over the last three periods of each code. A table row is the calibration's
   CK duty and split, moved by path_gain times the copy's change from the calibration code. The
   table of a check pair away from dly 256 is moved once more by the change that the calibration
   saw at that dly code.
6. ``tisdq-dutyloop loop`` runs the duty step on each table with each comparator's two thresholds.
7. Each check pair gets its own check deck, described below, at the code found with the nominal
   comparator.

Check bursts
------------

A check deck holds the calibration deck's path behind the real DQS path of the pad deck, with the
detector clocked at 750 MHz through 50 Ω and chop changing after every detector clock. Only the
DRAM drivers' inputs, the supplies, the reference current and the codes come from ideal sources.
Every code is a DC level, because a read leaves dly and dcc as training set them.

.. list-table:: Burst timing, from the start of the deck
   :header-rows: 1

   * - Time
     - Event
   * - 0 to 20 ps
     - high impedance, termination holds both lines at 0 V, then oe rises
   * - 0 to 4 T
     - static preamble at the drivers (DQS_t low)
   * - channel delay + 2 T
     - en rises at the middle of the static preamble at the pads
   * - 4 T to 8 T
     - toggling preamble
   * - 8 T to 16 T
     - 8 data periods (BL16)
   * - from 16 T
     - toggling postamble, until the period after the last data period has reached CK

The CK rises after the first strobe edge at the pads are counted, and data period k is the cycle
from CK rise 4 + k to the next rise. The split of each cycle is ``tisdq-meas duty2`` (CK rise to
CKB rise over the period). The bench fails when gout passes its first edge more than half a period
late, since a swallowed edge would shift every period, or when a deck holds fewer CK rises than
the burst needs.

A read that follows an idle bus starts from high impedance, and its preamble is then a 4-period
pulse of the line's mean level against the 0 V of the idle bus. ``--idle static`` starts each check
deck from the static preamble instead, held since the operating point, which is longer than a read
allows and shows the channel's whole slow tail.

Detector offset
---------------

The comparator offset is set with the BSIM-CMG instance parameter delvtrand on N1, an 8-fin input
device. The mismatch sigma is 15 mV over the square root of the fin count, so σ = 5.30 mV and the
offset cases are ±15.9 mV. Because the chop swap moves each phase's threshold to opposite sides,
the two phase codes of the loop sit apart by the offset and their mean cancels it.

Loop stand-in
-------------

``tisdq-dutyloop loop`` stands in for the duty step of ``rtl/duty_loop.sv``, and both run the same
algorithm:

- the two phase codes start at the start code (64, the reset value of the dcc register), and the
  first decision belongs to chop phase 0,
- each decision moves its own phase's code by one, up when the CK duty is below that phase's
  threshold, and the phases take turns,
- a decision that would move a phase code below 12 or above 115 leaves it there and ends the step
  as a failure, because dcc loses its output pulse beyond those codes at some corner (dcc note),
- after 128 decisions (DECISIONS as tisdq_logic places duty_loop) the code is the mean of the two
  phase codes, rounded up.

The RTL inverts the detector's up while chop is high, and the stand-in compares the table with the
phase threshold that ``tisdq-dutyloop threshold`` measured with the same inversion. The settle
count and the detector clock timing of the RTL decide when a decision is taken, not its outcome,
so the stand-in leaves them out. The cases ``loop_steps_as_the_logic_does`` and
``loop_offset_beyond_range_fails`` in ``tests/meas/dutyloop_test.cpp`` check a five-decision trace,
the rounding of the mean and the ends of the span.

Running the bench
-----------------

The bench is the ``strobe`` bench of ``signoff/tisdq.toml``, so
``signoff sim signoff/tisdq.toml strobe --corner CORNER`` runs it at one corner. To run it outside
signoff, use ``tools/bench-run CORNER RUNDIR benches/strobe.sh --wires 1``. The options are:

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Use
   * - ``--duties``
     - ``"40 45 50 55 60"``
     - input duties of the pad, calibration and table decks
   * - ``--pairs``
     - ``"40:0 45:511 50:256 55:0 60:511"``
     - check bursts as input duty and dly code
   * - ``--idle``
     - ``hiz``
     - bus state before a check burst, ``hiz`` or ``static``
   * - ``--wires``
     - 1
     - wire load factor

Progress goes to standard error, with each deck's size by the sizing rule (instances × simulated ns
× 0.04 CPU s), its CPU time and the split of every data period, and the figures go to standard
output. The bench exits non-zero when a deck fails, when the gate passes its first edge late, or when a
burst does not reach its last data period at CK. A loop that ends at an end of the dcc span is a
result of the design, which loop_failures and sch_duty_inputs report.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Meaning
   * - sch_duty_min_pct, sch_duty_max_pct
     - lowest and highest split at the sampler clock pins over every data period of every check
       burst
   * - sch_duty_inputs
     - input duties whose loops stayed inside the dcc span with every comparator case and whose
       burst was measured
   * - loop_failures
     - loop runs that ended at an end of the dcc span
   * - split_min_<tag>_pct, split_max_<tag>_pct, split_first_<tag>_pct, split_last_<tag>_pct
     - lowest, highest, first and last data period split of the burst of check pair <tag>
       (for example in40_dly0)
   * - code_<tag>_<case>, margin_<tag>_<case>
     - dcc code the loop found on the table of input duty and dly code <tag>, with comparator case
       nom, pos (+3σ) or neg (−3σ), and its distance from the nearer end of codes 12 to 115
   * - cal_split_<tag>_pct
     - split in the calibration run at the calibration code of input duty and dly code <tag>
   * - threshold_<case>_chop0_pct, threshold_<case>_chop1_pct
     - detector thresholds as CK duty
   * - pad_duty_in<duty>_pct, gout_duty_in<duty>_pct, cal_code_in<duty>, cal_ck_duty_in<duty>_pct
     - duty of ft against its mean level in the pad deck, duty at gout, calibration code and CK
       duty there
   * - detector_sigma_mv, path_gain, table_settle_max_pct
     - σ of the comparator offset, gain of the path behind dcc, and the largest difference in the
       table deck between the duty 1 to 3 periods after a code change and over the last three
       periods of the code
   * - cpu_<deck>_s, cpu_check_s, cpu_s, sized_cpu_s
     - CPU time of each deck, of the five check decks and of all decks, and the bench's size by the
       sizing rule

Results
-------

Every figure below comes from the schematic, from one run of
``signoff sim signoff/tisdq.toml strobe --corner CORNER`` from the worktree root at each corner.
The runs shared the machine's 8 cores with other work, one ngspice at a time, so their CPU times
are upper bounds for a run alone. The tt and ss runs were made before the bench stopped exiting
non-zero on a loop that ends at the dcc span, a change that moves no figure.

.. list-table:: Summary (schematic, ``signoff sim signoff/tisdq.toml strobe --corner CORNER``)
   :header-rows: 1

   * - Corner
     - Lowest split
     - Highest split
     - Inputs corrected
     - Loop failures
     - path_gain
     - table_settle_max_pct
     - CPU s (sized)
   * - tt
     - 48.93 %
     - 50.44 %
     - 5
     - 0
     - 1.25
     - 0.26 %
     - 561 (1507)
   * - ss
     - 45.13 %
     - 49.47 %
     - 5
     - 0
     - 1.63
     - 0.43 %
     - 561 (1571)
   * - ff
     - 48.96 %
     - 50.09 %
     - 4
     - 4
     - 1.07
     - 0.24 %
     - 814 (1486)

.. list-table:: Check bursts, split over the 8 data periods (schematic)
   :header-rows: 1

   * - Corner
     - Input duty, dly
     - Codes found (nominal / +3σ / −3σ)
     - Smallest margin
     - First data period
     - Last data period
     - Lowest, highest
   * - tt
     - 40 %, 0
     - 94 / 94 / 94
     - 21
     - 49.42 %
     - 49.76 %
     - 49.42, 49.82 %
   * - tt
     - 45 %, 511
     - 76 / 75 / 75
     - 39
     - 49.49 %
     - 49.95 %
     - 49.49, 49.98 %
   * - tt
     - 50 %, 256
     - 62 / 61 / 61
     - 49
     - 49.83 %
     - 50.42 %
     - 49.83, 50.44 %
   * - tt
     - 55 %, 0
     - 42 / 42 / 42
     - 30
     - 49.40 %
     - 50.01 %
     - 49.40, 50.01 %
   * - tt
     - 60 %, 511
     - 22 / 21 / 21
     - 9
     - 48.93 %
     - 49.72 %
     - 48.93, 49.72 %
   * - ss
     - 40 %, 0
     - 100 / 100 / 99
     - 15
     - 48.12 %
     - 49.47 %
     - 48.12, 49.47 %
   * - ss
     - 45 %, 511
     - 74 / 74 / 73
     - 41
     - 46.89 %
     - 48.86 %
     - 46.89, 48.89 %
   * - ss
     - 50 %, 256
     - 68 / 69 / 68
     - 46
     - 47.81 %
     - 49.31 %
     - 47.81, 49.31 %
   * - ss
     - 55 %, 0
     - 50 / 50 / 50
     - 38
     - 47.47 %
     - 49.15 %
     - 47.47, 49.15 %
   * - ss
     - 60 %, 511
     - 22 / 22 / 22
     - 10
     - 45.13 %
     - 47.63 %
     - 45.13, 47.63 %
   * - ff
     - 40 %, 0
     - 98 / 98 / 98
     - 17
     - 49.38 %
     - 49.93 %
     - 49.38, 49.93 %
   * - ff
     - 45 %, 511
     - 78 / 78 / 78
     - 37
     - 48.96 %
     - 49.62 %
     - 48.96, 49.62 %
   * - ff
     - 50 %, 256
     - 56 / 56 / 56
     - 44
     - 49.12 %
     - 49.91 %
     - 49.12, 49.91 %
   * - ff
     - 55 %, 0
     - 34 / 34 / 34
     - 22
     - 49.08 %
     - 49.83 %
     - 49.08, 49.83 %
   * - ff
     - 60 %, 511
     - 16 / 17 / 17
     - 0
     - 49.28 %
     - 50.08 %
     - 49.28, 50.09 %

.. list-table:: Calibration at the calibration code, split at dly 256 and at the pair's dly code (schematic)
   :header-rows: 1

   * - Corner
     - Input duty
     - gout duty
     - Calibration code
     - Split at dly 256
     - Split at the pair's dly code
   * - tt
     - 40 %
     - 40.42 %
     - 93
     - 48.72 %
     - 49.60 % (dly 0)
   * - tt
     - 45 %
     - 45.66 %
     - 79
     - 50.10 %
     - 51.46 % (dly 511)
   * - tt
     - 50 %
     - 50.85 %
     - 64
     - 51.07 %
     - 51.07 % (dly 256)
   * - tt
     - 55 %
     - 56.13 %
     - 49
     - 52.40 %
     - 52.55 % (dly 0)
   * - tt
     - 60 %
     - 61.37 %
     - 35
     - 53.81 %
     - 55.18 % (dly 511)
   * - ss
     - 40 %
     - 41.95 %
     - 93
     - 45.62 %
     - 46.46 % (dly 0)
   * - ss
     - 45 %
     - 46.98 %
     - 79
     - 46.92 %
     - 52.75 % (dly 511)
   * - ss
     - 50 %
     - 51.92 %
     - 64
     - 47.59 %
     - 47.59 % (dly 256)
   * - ss
     - 55 %
     - 56.95 %
     - 49
     - 49.11 %
     - 49.30 % (dly 0)
   * - ss
     - 60 %
     - 61.99 %
     - 35
     - 50.52 %
     - 56.68 % (dly 511)
   * - ff
     - 40 %
     - 39.27 %
     - 93
     - 48.18 %
     - 48.58 % (dly 0)
   * - ff
     - 45 %
     - 44.83 %
     - 79
     - 50.40 %
     - 50.12 % (dly 511)
   * - ff
     - 50 %
     - 50.34 %
     - 64
     - 52.05 %
     - 52.05 % (dly 256)
   * - ff
     - 55 %
     - 55.98 %
     - 49
     - 54.04 %
     - 54.11 % (dly 0)
   * - ff
     - 60 %
     - 61.61 %
     - 35
     - 56.05 %
     - 55.61 % (dly 511)

.. list-table:: Detector thresholds as CK duty, chop low / chop high (%)
   :header-rows: 1

   * - Corner
     - nominal
     - +3σ
     - −3σ
   * - tt
     - 50.00 / 50.00
     - 48.16 / 51.84
     - 51.84 / 48.16
   * - ss
     - 50.00 / 50.00
     - 48.19 / 51.93
     - 51.69 / 48.07
   * - ff
     - 50.00 / 50.00
     - 48.25 / 51.75
     - 51.75 / 48.25

.. list-table:: CPU time by deck (s)
   :header-rows: 1

   * - Corner
     - detector
     - pads
     - calibration
     - table
     - five check bursts
     - all decks
     - sizing rule
   * - tt
     - 17
     - 19
     - 148
     - 37
     - 336
     - 561
     - 1507
   * - ss
     - 17
     - 20
     - 135
     - 44
     - 340
     - 561
     - 1571
   * - ff
     - 50
     - 50
     - 214
     - 127
     - 368
     - 814
     - 1486

At tt every data period of every check burst lies between 48.93 and 50.44 %, all five input
duties were corrected with the comparator nominal and at ±3σ, and no loop reached an end of the
dcc span. At ss the split climbs by 1.3 to 2.5 points over the 8 data periods of each burst and
starts 1.9 to 4.9 points below 50 %, so the lower limit of 48 % is missed there (45.13 % in the
first data period at 60 % input and dly 511). At ff the split lies
between 48.96 and 50.09 %, but at 60 % input the loops of the ±3σ comparators end at code 12, so
4 input duties are corrected there.

The split climbs through every burst because the long channel's slow tail keeps the pad duty
moving after the preamble. At ss the differential duty at the pads rises from 48.6 to 49.8 % over
the data periods of the 50 % burst, rxdqs passes 0.8 points of it to its output, and dly, dsk and
ckgen raise it to 1.5 points at CK. The loop trains on a continuous read, in which the tail has died
out, so the first data periods of a burst read low by the whole remaining tail.

At ss the last data period is still 0.5 to 2.4 points below 50 %, most at dly 511. The table of a
pair away from dly 256 is the table at 256 moved by one change measured at the pair's dly code and
the calibration code, and it takes the path's gain at 256 for every code. At ss dly adds 5.8 to 6.2
points of duty at code 511, and the loop's code at 60 % lies 13 codes from the calibration code
there, so a gain that differs at code 511 leaves that error.

The three comparators land within three codes of each other at every corner, so the chop cancels
the ±3σ offset. Only the nominal comparator's code is read on the real path.

Failures met
------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Check bursts at tt sat 0.5 to 1.6 points above 50 % with the calibration of the first real
       path bench
     - the pad deck recorded each duty's period 8 periods after a duty step from the static
       preamble, and the channel's tail still moved the pad duty (a 40 % input read 36.10 % there,
       and 37.38 % after 12 periods of a 5 % step), so the calibration read the path too low
     - the pad deck starts from high impedance, whose mean level matches a 50 % strobe, steps the
       duty by 5 % at a time from 50 %, and holds each duty 12 to 20 periods
   * - The calibration at 55 % and dly 256 read a CK duty of 67.8 %
     - the next segment's dly code changed at the segment boundary, while that segment's last edges
       were still in the line
     - a dly code changes 3 periods into its segment, and a 9-period segment is read from its fifth
       period
   * - At 60 % input the loop ran into code 12 at tt with the ±3σ comparators, and at dly 511 with
       every comparator (split 47.82 % at code 12)
     - the long channel took the strobe to 62.2 % at the pins and rxdqs to 63.9 % at gout, and dcc
       with wire loads on its stack nodes gives about 0.32 % a code there
     - rxdqs equalises the channel with a source-degenerated PMOS pair, which brings gout to
       61.4 % at tt, and the loop then finds codes 21 to 26
   * - The loop at 60 % and dly 511 ran to an end of the dcc span on a table whose codes all lay
       above the code it needed
     - the table held its four codes around the prediction at dly 256, and the loop reads a table
       flat beyond its last code
     - the table holds codes around the prediction at every dly code of the duty's check pairs
   * - The calibration deck took 348 CPU s at tt against 162 by the sizing rule (ideal pad bench)
     - PWL pad sources set a breakpoint every 2 ps, which doubled the time steps
     - behavioural sources, which set no breakpoints
   * - Every ss window one period late, and no strobe at CK in the last window (ideal pad bench)
     - en rose one period before the first edge, and the gate needs 193 ps at ss, so it swallowed
       the first edge
     - en at the middle of the static preamble, and the bench fails when gout's first edge is late
   * - No operating point for the table deck at ff
     - the copies' leg nodes behind off switches are held only by leakage at −40 °C
     - start from ``uic`` with bias and dcc rail levels
   * - Timestep too small at node iref or ck (ff, pad and detector decks)
     - the kit's FinFET model loses convergence at a few points
     - the shared ``spice`` helper runs such a deck again at half the maximum step

Missed rows and attempts
------------------------

The lower split limit at ss (sch_duty_min_pct at least 48 %) is missed. Its best figure is
45.13 %, with the design of this note.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Tried
     - Figure at ss
     - Why it falls short
   * - rxdqs with a 3 kohm, 30 fF source-degenerated PMOS pair (``signoff sim signoff/tisdq.toml
       strobe --corner ss``)
     - 45.13 % lowest, 49.47 % highest
     - the burst still climbs by 1.5 points at CK at 50 %, and the table misses the dly code's
       share by up to 2.4 points at dly 511
   * - degeneration of 6 kohm with 20 fF and of 10 kohm with 12 fF, on the ss check deck of the
       50 % burst at dly 256 and the code found with 3 kohm
     - CK duty in the first data period 48.09 % and 48.02 %, against 47.86 % with 3 kohm
     - rxdqs's output still climbs by 0.65 points over the data periods, so the slow part of the
       tail is not what the zero removes, and the path behind dcc raises what is left by 1.6 to 1.9
   * - the check burst after a static preamble held since the operating point (the case of the
       design review)
     - not run with this design
     - it is not a state that a read leaves on the bus, and it would lower the first data periods
       further

What is left lies outside the strobe blocks. A dly whose duty does not depend on its code (Design review, Review
of the corners landing) removes both the table's share and the gain of 1.6 to 1.9 that the path
behind dcc applies to the tail, and a toggling preamble longer than the 4 periods of the plan's
interface would let the tail die out before the first data period.

The number of corrected input duties at ff (sch_duty_inputs at least 5) is missed. Its best
figure is 4, with the design of this note. At 60 % input the ±3σ comparators need their
phase codes about 4 codes either side of code 14 to 16, and the phase that moves down reaches
code 12.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Tried
     - Figure
     - Why it falls short
   * - rxdqs without degeneration (``tools/bench-run tt RUNDIR benches/strobe.sh --wires 1``
       before the rxdqs change)
     - 4 inputs at tt, the 60 % loops at code 12
     - the channel and rxdqs took a 60 % strobe to 63.9 % at gout
   * - rxdqs with the degenerated pair (``signoff sim signoff/tisdq.toml strobe --corner ff``)
     - 4 inputs at ff, 5 at tt and ss
     - gout is 61.6 % at ff, and the path behind dcc adds more duty at ff (CK 56.1 % at code 35
       against 53.8 % at tt), so the nominal code is 14 to 16 and the lower phase code of a ±3σ
       comparator reaches code 12

A third attempt was not made. A wider dcc span needs the narrow pulse at the ends to survive
(dcc note), and a dly that adds no duty would move the needed code back towards the middle.

The CPU budget of the plan (500 s a corner in a CI run with every bench side by side) is not met
either. The bench took 561 s at tt and 561 s at ss and is sized at about 1,500 s, because
each check burst is 1,031 instances for 3.9 ns and the calibration deck carries the extra dly
segments. At ff it took 814 s, because the kit's model lost convergence in the detector, pad and
table decks and each was run again (the table deck from ``uic`` with rail levels).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Tried
     - CPU s at tt
     - Why it falls short
   * - one check deck with the pads replayed by ideal sources (the bench before this one)
     - 462 in CI
     - not a check on the real path
   * - five BL16 bursts on the real path, one deck each from high impedance, codes DC
     - 561 run alone, about 1,500 by the sizing rule
     - about 67 s a burst, and the high-impedance start and the channel delay take 1.1 ns of its
       3.9 ns
   * - a 2 ps maximum step in the check decks
     - not run
     - the lane note records that Gear and trapezoidal integration at 2 ps stop the tt and ff lane
       decks on timestep too small

Known gaps
----------

Only five of the fifteen pairs of input duty and dly code are read on the real path by default.
``--pairs`` runs the others, and they were not run.

A read that follows another after its postamble sees the 2-period static low and the next static
preamble, 6 periods of static level, and no check burst starts that way. Only BL16 is read, and the
later periods of a BL32 burst were not judged, although the split still climbs at the end of every
BL16 burst.

The check reads only the nominal comparator's code. The ±3σ codes lie within three codes of it.

dcc's span of codes 12 to 115 comes from its unit testbench before its stack and leg nodes carried
wire loads. Run again at ss with the loads, that testbench loses codes 0 to 15 with a 32 % input
and 113 to 127 with a 68 % input (dcc note), so the span no longer stops short of the lost codes
there. The loops of this bench at ss stay within codes 22 to 100.

The dcc copies of the table deck see their input through a kit inverter, and their input duty
comes out about 0.4 % below the gout duty they copy. The table takes only the copy's change from
the calibration code, so this offset drops out.

The stand-in runs the logic's algorithm on a measured table, and the Verilated duty_loop was not run
in the loop.
