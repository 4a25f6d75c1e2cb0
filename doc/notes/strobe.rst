strobe, the duty loop testbench
===============================

The strobe bench closes the duty-correction loop at one corner. It measures the duty detector's
thresholds, calibrates the transistor strobe path at one code for each input duty, takes the dcc
table near the codes in use from dcc copies in a minimal context, runs the logic's duty step on
that table, and then runs the transistor strobe path again at the codes the step found. The split
at the sampler clock pins in that last run is the figure that the specification limits to 48 to
52 %.

How the bench works
-------------------

``benches/strobe.sh`` runs six decks at the corner that signoff hands it, one ngspice at a time.

1. The bias deck finds the operating point of the bias block. Its rail levels become the
   ``.nodeset`` of every later deck, so each deck starts from its own operating point and no
   settling wait is simulated.
2. The detector deck (``benches/lib/detector.sh``, which the lane bench also uses) holds three
   copies of dutydet on the same inputs. ck and ckb sit around vdd/2 behind 50 Ω, and their
   difference ramps from −45 mV to +45 mV and back over 14 decisions each way, while clk runs at
   750 MHz and chop changes after every decision. One copy is nominal, and the others carry a
   threshold shift of +3σ and −3σ. ``tisdq-dutyloop threshold`` takes each chop phase's threshold
   as the mean input difference over its flips, and the up and down halves of the ramp cancel the
   filters' lag. The threshold is expressed as a CK duty, 50 % + (ck − ckb)/(2·vdd).
3. The pad deck drives DQS_t and DQS_c from two drv40 through DRAM pads, the long DQS channel,
   controller pads and termination into rxdqs. The DRAM-side duty steps through every input duty,
   8 periods each, so that the channel's tail dies out (1.3 % of a step is left after 8 periods).
   One period of ft and fc is recorded at the end of each duty, starting at a rising zero crossing
   of ft − fc.
4. The calibration deck is the lane's strobe path from rxdqs to the sampler clock pins: gate with
   en and cont high, dcc, dly at code 256, dist, dsk at code 32 and ckgen, with both samplers, a
   copy of each demux's clock buffers with the 24 clock gates they drive, and dutydet on CK and CKB.
   Ideal sources on ft and fc replay the recorded periods, 4 periods for each input duty in turn.
   Each duty runs at the code that 3.5 codes a point of input error predicts, moved by −6, −3, 0,
   +3 and +6 codes in turn so that dout spans a few points. The duty at gout and dout, the CK duty
   and the split (``tisdq-meas duty2``, CK rise to CKB rise over the period) are taken over the
   last two cycles of each duty, shifted by each node's latency from the pads. A straight-line fit
   of the CK duty against the dout duty gives the gain of the path behind dcc (path_gain).
5. The table deck holds one dcc a duty, each driven at the gout duty of the calibration through a
   4-fin kit inverter and loaded by the dly input. Each copy steps through four codes around the
   code that the calibration points to (with the dcc's gain of 0.36 % a code times path_gain), the
   calibration code among them, 5 periods a code. The duty is read over the last three periods of
   each code. The table row of a code is the calibration's CK duty and split, moved by path_gain
   times the copy's change from the calibration code.
6. ``tisdq-dutyloop loop`` runs the duty step on each table with each comparator's two thresholds.
   The check deck then runs the calibration deck's path once more, stepping through every input duty
   and, within it, every distinct code found (4 periods for the first code of a duty and 3 for the
   next). The split is taken over the last two cycles of each step.

en rises half a period after the start and the strobe toggles from the second period, because the
gate opens 168 ps (tt) to 193 ps (ss) after en at fine code 0. The bench fails when gout passes its
first edge more than half a period late, since a swallowed edge would move every window by a
period. At ff the table deck finds no operating point, because the copies' leg nodes behind an off
switch are held only by leakage at −40 °C. It then starts from ``uic`` with the bias rails and each
copy's dcc rails at the levels of one dcc at code 64, and the first code is held 7 periods.

Every code change is a PWL step with 20 ps edges on the dcc pins. The pad sources and the sources
of the table copies are behavioural (``pwl(time, ...)``) sources, because a PWL voltage source
sets a breakpoint at each of its points.

Ideal pad sources
-----------------

The calibration and check decks replace the drivers and the channel by sources that replay the
channel's own steady waveform at each input duty. In a continuous read the strobe is periodic, so
once the channel's tail has died out the pads carry one period repeated, and that period is what
the sources give. The strobe's duty error at the pads, with the channel's share of it, is what the
input duty stands for, and rxdqs sees the channel's levels, edges and duty. What the sources leave
out is the channel's transient after a duty step, which is a property of the bench and not of the
slice.

Detector offset
---------------

The comparator offset is set with the BSIM-CMG instance parameter delvtrand on N1, an 8-fin input
device. The mismatch sigma is 15 mV over the square root of the fin count, so σ = 5.30 mV and the
offset cases are ±15.9 mV. Because the chop swap moves each phase's threshold to opposite sides,
the two phase codes of the loop sit apart by the offset and their mean cancels it.

Loop stand-in
-------------

``tisdq-dutyloop loop`` stands in for the duty step of ``rtl/duty_loop.sv``. Both were compared
line by line, and they run the same algorithm:

- the two phase codes start at the start code (64, the reset value of the dcc register), and the
  first decision belongs to chop phase 0,
- each decision moves its own phase's code by one, up when the CK duty is below that phase's
  threshold, and the phases take turns,
- a phase code that reaches 0 or 127 ends the step as a failure,
- after 128 decisions (DECISIONS as tisdq_logic places duty_loop) the code is the mean of the two
  phase codes, rounded up.

The RTL inverts the detector's up while chop is high, and the stand-in compares the table with the
phase threshold that ``tisdq-dutyloop threshold`` measured with the same inversion. The settle
count and the detector clock timing of the RTL decide when a decision is taken, not its outcome,
so the stand-in leaves them out. The case ``loop_steps_as_the_logic_does`` in
``tests/meas/dutyloop_test.cpp`` checks a five-decision trace and the rounding of the mean.

Running the bench
-----------------

The bench is the ``strobe`` bench of ``signoff/tisdq.toml``, so ``make strobe CORNER=tt`` runs it
at one corner through ``signoff sim``. To run it outside signoff, use
``tools/bench-run CORNER FOLDER benches/strobe.sh --wires 1``. ``--duties "40 60"`` limits a run to
some input duties while you work. Progress goes to standard error, with each deck's size by the
sizing rule (instances × simulated ns × 0.04 CPU s) and its CPU time, and the figures go to
standard output. The bench exits non-zero when a deck fails or when any input duty is left without
a corrected and measured split, after it has printed the figures it has.

The loop stand-in and its known-answer tests are built by ``make -C src`` and run by
``make -C src test`` (cases ``loop_*`` and ``threshold_*``). The code trace in
``doc/plots/duty_loop.png`` comes from the trace file the loop writes (``--trace``) through
``tools/plots/duty_loop.gp``.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Meaning
   * - sch_duty_min_pct, sch_duty_max_pct
     - lowest and highest split at the sampler clock pins in the check run, over every input duty
       and comparator case
   * - sch_duty_inputs
     - input duties whose three cases were corrected and measured
   * - loop_failures
     - loop runs in which a phase code reached 0 or 127
   * - detector_sigma_mv
     - σ of the delvtrand offset on the comparator input device
   * - table_settle_max_pct
     - largest difference in the table deck between the duty 1 to 3 periods after a code change and
       the duty over the last three periods of the code
   * - threshold_<case>_chop0_pct, threshold_<case>_chop1_pct
     - detector thresholds as CK duty, case nom, pos (+3σ) or neg (−3σ)
   * - pad_duty_in<duty>_pct, gout_duty_in<duty>_pct
     - duty of ft against its mean level in the pad deck, and at gout in the calibration run
   * - cal_code_in<duty>, cal_ck_duty_in<duty>_pct
     - calibration code and the CK duty there
   * - code_in<duty>_<case>, margin_in<duty>_<case>
     - dcc code the loop found and its distance from the nearer end
   * - split_in<duty>_<case>
     - split at that code in the check run
   * - cpu_<deck>_s, cpu_s, sized_cpu_s
     - CPU time of each deck and of all of them, and the bench's size by the sizing rule

Results
-------

Every figure below comes from the schematic, from one run of
``tools/bench-run CORNER FOLDER benches/strobe.sh --wires 1`` a corner in the folder named. The runs
shared the machine's 8 cores with other work, so their CPU times are upper bounds.

.. list-table:: Summary (schematic)
   :header-rows: 1

   * - Corner
     - Run folder
     - Lowest split
     - Highest split
     - Inputs corrected
     - Loop failures
     - path_gain
     - table_settle_max_pct
     - CPU s (sized)
   * - tt
     - ``/work/runs/strobe/tt5``
     - 49.61 %
     - 50.30 %
     - 5
     - 0
     - 1.24
     - 0.15 %
     - 585 (567)
   * - ss
     - ``/work/runs/strobe/ss5``
     - 49.28 %
     - 50.52 %
     - 5
     - 0
     - 1.60
     - 0.44 %
     - 605 (639)
   * - ff
     - ``/work/runs/strobe/ff5``
     - 49.91 %
     - 50.34 %
     - 5
     - 0
     - 1.12
     - 0.35 %
     - 952 (585)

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

.. list-table:: Loop results (codes nominal / +3σ / −3σ)
   :header-rows: 1

   * - Corner
     - Input duty
     - gout duty
     - calibration code, CK duty
     - codes found
     - smallest margin
     - split in the check run
   * - tt
     - 40 %
     - 36.42 %
     - 93, 48.23 %
     - 96 / 96 / 96
     - 31
     - 49.61 %
   * - tt
     - 45 %
     - 43.37 %
     - 79, 50.14 %
     - 78 / 78 / 78
     - 49
     - 49.71 %
   * - tt
     - 50 %
     - 50.08 %
     - 64, 51.51 %
     - 60 / 60 / 60
     - 60
     - 49.85 %
   * - tt
     - 55 %
     - 56.75 %
     - 49, 52.90 %
     - 42 / 42 / 42
     - 42
     - 49.77 %
   * - tt
     - 60 %
     - 63.36 %
     - 35, 54.55 %
     - 26 / 26 / 26
     - 26
     - 50.30 %
   * - ss
     - 40 %
     - 36.82 %
     - 93, 39.50 %
     - 110 / 111 / 111
     - 16
     - 49.46 to 50.02 %
   * - ss
     - 45 %
     - 44.22 %
     - 79, 44.01 %
     - 90 / 90 / 89
     - 37
     - 49.28 to 49.83 %
   * - ss
     - 50 %
     - 51.23 %
     - 64, 47.19 %
     - 70 / 70 / 69
     - 57
     - 49.68 to 50.39 %
   * - ss
     - 55 %
     - 58.18 %
     - 49, 50.40 %
     - 48 / 48 / 48
     - 48
     - 50.06 %
   * - ss
     - 60 %
     - 65.13 %
     - 35, 54.12 %
     - 28 / 28 / 27
     - 27
     - 49.72 to 50.52 %
   * - ff
     - 40 %
     - 35.46 %
     - 93, 49.00 %
     - 96 / 95 / 95
     - 31
     - 50.31 to 50.34 %
   * - ff
     - 45 %
     - 42.56 %
     - 79, 51.28 %
     - 76 / 76 / 76
     - 51
     - 50.09 %
   * - ff
     - 50 %
     - 49.32 %
     - 64, 52.56 %
     - 58 / 58 / 58
     - 58
     - 50.05 %
   * - ff
     - 55 %
     - 56.02 %
     - 49, 53.66 %
     - 40 / 40 / 40
     - 40
     - 49.91 %
   * - ff
     - 60 %
     - 62.62 %
     - 35, 54.98 %
     - 24 / 24 / 24
     - 24
     - 50.20 %

.. list-table:: CPU time by deck (s)
   :header-rows: 1

   * - Corner
     - detector
     - pads
     - calibration
     - table
     - check
     - all decks
     - sizing rule
   * - tt
     - 44
     - 41
     - 192
     - 112
     - 196
     - 585
     - 567
   * - ss
     - 48
     - 39
     - 171
     - 96
     - 251
     - 605
     - 639
   * - ff
     - 100
     - 90
     - 199
     - 315
     - 248
     - 952
     - 585

At every corner all five input duties were corrected with the comparator nominal and at ±3σ, no
loop reached a code limit, and the split at the sampler clock pins lies between 49.28 and 50.52 %.
The three comparators land within one code of each other, so the chop cancels the ±3σ offset. The
runs ``/work/runs/strobe/tt4`` and ``/work/runs/strobe/ss4`` of the bench before its last change,
which touched only the table deck's start at ff, gave the same figures.

The path behind dcc (dly at code 256, dsk at code 32, dist and ckgen) passes a change of the dout
duty to CK with a gain of 1.24 at tt, 1.60 at ss and 1.12 at ff (path_gain). At ss it also
shortens the high time, so that a dout duty of 46.7 % reaches CK as 39.5 % (calibration at 40 %
input). This is the duty dependence of dly and dsk that signoff/pending records under dly-duty. The
loop corrects it, and the 40 % input needs code 110 at ss, 17 codes from the end.

The bench took 585 CPU s at tt and 605 s at ss in these runs against its budget of 600 s, and 499 s
and 523 s in the runs tt4 and ss4, which met a lighter load. By the sizing rule it comes to 567 s at
tt and 639 s at ss, and the rule counts the detector deck, which runs at a 2 ps step, at 159 s
against 44 s measured at tt. At ff the bench took 952 s, over the budget, because the kit's
model lost convergence in four decks and each was run again: the detector deck at 1 ps, the pad
deck at 0.5 ps, the table deck after three failed operating points from ``uic`` at 0.5 ps, and the
check deck from ``.ic`` after its ``.nodeset`` failed.

Failures met
------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The splits sat 1.0 to 1.9 points above 50 % in the earlier bench (tt)
     - its table deck held each code for 4 periods from a 12 ns start, before the dcc rails had
       settled, so the table read the split about 1.5 points low
     - each table code is held 5 periods and read over the last three, and the bench prints how
       much the duty still moved (table_settle_max_pct)
   * - The earlier bench took about 19,000 CPU s a corner
     - five table decks and five check decks of the whole path and the channel, each with a 12 ns
       start
     - decks from their operating point, pad waveforms recorded once, a table of dcc copies and one
       check deck that steps the duties and codes in time
   * - The calibration deck took 348 CPU s at tt against 162 by the sizing rule (run
       ``/work/runs/strobe/tt1``)
     - the PWL pad sources set a breakpoint every 2 ps, which doubled the time steps
     - behavioural sources, which set no breakpoints
   * - The dcc table at 40 % input read codes 48 to 127 as codes 8 to 88 in the earlier bench
     - the dcc-to-CK delay was taken in a window whose strobe never reached CK
     - each node's latency is taken from the first edge after the strobe starts, which every
       deck passes
   * - Split 53.5 % at 40 % input at ss with every comparator (run ``/work/runs/strobe/ss3``)
     - the table moved the CK duty by the dcc copy's change alone, but dly and dsk pass a duty change
       at dout with a gain of about 1.6 at ss, so the loop went 6 codes too far
     - calibration codes spread by up to 6 codes, and the table scaled by the fitted path_gain
   * - Every ss window one period late, and no strobe at CK in the last window (run
       ``/work/runs/strobe/ss2``)
     - en rose one period before the first edge, and the gate needs 193 ps at ss, so it swallowed
       the first edge and the latencies came out a period long
     - en at half a period, and the bench fails when gout's first edge is late
   * - No operating point for the table deck at ff (run ``/work/runs/strobe/ff3``)
     - the copies' leg nodes behind off switches are held only by leakage at −40 °C
     - start from ``uic`` with bias and dcc rail levels
   * - Timestep too small at node iref or ck (ff, pad and detector decks)
     - the kit's FinFET model loses convergence at a few points
     - the shared ``spice`` helper runs such a deck again at half the maximum step

Known gaps
----------

The bench is over its CPU budget at ff (952 s), and most of the excess comes from the reruns. At
ss it took 605 s in run ss5 and 523 s in run ss4, so a loaded machine can take it over the budget
there too.

The dcc copies of the table deck see their input through a kit inverter, and their input duty
comes out 0.36 to 0.40 % below the gout duty they copy. The table takes only the copy's change from
the calibration code, so this offset drops out, but the slope is that of a copy driven 0.4 % off.

pad_duty is the duty of ft against its own mean level, a single-ended view of the pads. It shows
that the channel shrinks the duty error (44.2 % at the pads for a 40 % input at tt), and it is not
the duty that rxdqs resolves.

The stand-in runs the logic's algorithm on a measured table, and the Verilated duty_loop was not run
in the loop.
