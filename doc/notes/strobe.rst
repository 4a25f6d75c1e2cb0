strobe, the duty loop testbench
===============================

The strobe bench closes the duty-correction loop at one corner. It measures the duty detector's
thresholds and the dcc table on transistors, runs the logic's duty step on that table with a C++
stand-in, and then runs the transistor strobe path again at the codes the loop found. The split
at the sampler clock pins in that last run is the figure the specification limits to 48 to 52 %.

How the bench works
-------------------

``benches/strobe.sh`` runs four steps at the corner that signoff hands it.

1. The detector deck (``benches/lib/detector.sh``, which the lane bench also uses for its own
   comparator) holds three copies of dutydet on the same inputs. ck and ckb sit around vdd/2
   behind 50 Ω and their difference ramps from −50 mV to +50 mV and back over 187 ns, while clk runs at
   750 MHz and chop changes after every decision. One copy is nominal, and the others carry a
   threshold shift of +3σ and −3σ (delvtrand on N1, an 8-fin input device of the comparator).
   ``tisdq-dutyloop threshold`` reads each decision late in its clk period, undoes the swap while
   chop is high, and takes each chop phase's threshold as the mean input difference over its flips.
   Because the ramp runs up and down, the filters' lag shifts the two flips of a phase in opposite
   directions and drops out of the mean. The threshold is then expressed as a CK duty,
   50 % + (ck − ckb)/(2·vdd).
2. For each input duty (40, 45, 50, 55 and 60 %) a table deck drives DQS_t and DQS_c from two drv40
   (``tisdq-stim dqs``, toggling for the whole run) through DRAM pads, the long DQS channel, controller
   pads and termination into the strobe path of the lane (rxdqs, gate with en and cont high, dcc, dly
   at code 256, dist, dsk at code 32, ckgen). CK and CKB carry both samplers, a copy of each demux's
   clock buffers with the 24 clock gates they drive, and dutydet. The dcc code steps through 17 codes
   from 0 to 127, 4 strobe periods each, from PWL sources with 20 ps edges. The CK duty and the split
   (``tisdq-meas duty2``, CK rise to CKB rise over the period) are taken over the whole cycles in
   the last 2.75 periods of each code, shifted by the dcc-to-CK delay measured in the same run.
3. ``tisdq-dutyloop loop`` runs the duty step on each table with each comparator's two thresholds.
   Two phase codes start at 64 and take turns, and each decision moves its own code by one towards
   the threshold of its chop phase (interpolated between the measured codes). After 256 decisions
   the code is the mean of the two. A phase code that reaches 0 or 127 ends the step as a failure.
4. A check deck per input duty runs the same path with each distinct code found, 6 periods a code,
   and takes the split over the whole cycles in the last 3.75 periods.

The path decks start from ``uic`` with the bias rails (iref, nbias, the bias block's pd node and
pbias) set as initial conditions from a small operating point of the bias block.
ngspice finds no operating point for the whole path, and without these conditions the 200 fF bias
filters take several nanoseconds to charge. The dcc's own rails still need about 12 ns, so the
first code window starts at 12 ns. pbias starts a vdd too high, because its filter capacitor ties it
to vdd, and it settles well within that wait.

Detector offset
---------------

The comparator offset is set with the BSIM-CMG instance parameter delvtrand on one input device.
The mismatch sigma is 15 mV over the square root of the fin count, so the 8-fin device has
σ = 5.30 mV and the offset cases are ±15.9 mV. Because the chop swap moves each phase's threshold to
opposite sides, the two phase codes of the loop sit apart by the offset and their mean cancels it.

Running the bench
-----------------

The bench is not in ``signoff/tisdq.toml`` yet, so ``make strobe CORNER=tt`` runs it outside signoff
through ``tools/bench-run``, which writes the corner's header, the netlist of every ip/\*.sp and a
.spiceinit into ``build/strobe/tt`` and hands the bench the environment that signoff would.
``--duties "40 60"`` limits a run to some input duties, so that you can run the duties side by side
in separate folders. Progress goes to standard error and the figures to standard output, and both
are kept in the run folder. The bench exits non-zero when a deck fails or when any of its input
duties is left without a corrected and measured split, after it has printed the figures it has.

The loop stand-in and its known-answer tests are built by ``make -C src`` and run by
``make -C src test`` (cases ``loop_*`` and ``threshold_*`` in ``tests/meas/dutyloop_test.cpp``). The
code trace in ``doc/plots/duty_loop.png`` comes from the trace file the loop writes
(``--trace``) through ``tools/plots/duty_loop.gp``.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Meaning
   * - sch_duty_min_pct, sch_duty_max_pct
     - lowest and highest split at the sampler clock pins over every input duty and comparator case
   * - sch_duty_inputs
     - input duties whose three cases were corrected and measured
   * - loop_failures
     - loop runs in which a phase code reached 0 or 127
   * - detector_sigma_mv
     - σ of the delvtrand offset on the comparator input device
   * - threshold_<case>_chop0_pct, threshold_<case>_chop1_pct
     - detector thresholds as CK duty, case nom, pos (+3σ) or neg (−3σ)
   * - code_in<duty>_<case>, margin_in<duty>_<case>
     - dcc code the loop found and its distance from the nearer end
   * - split_in<duty>_<case>
     - split at that code in the check run

Results at tt
-------------

The detector figures come from the detector deck of ``benches/strobe.sh`` at tt. The nominal
comparator flips at exactly zero input difference in both chop phases, and the ±3σ copies move the
two phase thresholds to opposite sides by about 26 mV, which is 1.8 % of CK duty.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Comparator
     - chop low threshold (CK duty)
     - chop high threshold (CK duty)
   * - nominal
     - 50.00 %
     - 50.00 %
   * - +3σ (delvtrand +15.9 mV on N1)
     - 48.16 %
     - 51.84 %
   * - −3σ (delvtrand −15.9 mV on N1)
     - 51.73 %
     - 48.27 %

The strobe path does not yet carry every input duty. With the long channel at tt the far-end pads
swing as below, and rxdqs holds its output at one level for three of the five duties. These
figures come from a deck with the DQS drivers, channel, termination, rxdqs and the gate as its
load, 4 ns long, measured over the last 1.5 ns. The 50 % row comes from a 2.6 ns run of the whole
path.

.. list-table::
   :header-rows: 1
   :widths: 20 27 27 26

   * - Input duty
     - ft (V)
     - fc (V)
     - rxdqs output
   * - 40 %
     - 0.040 to 0.273
     - 0.082 to 0.322
     - stuck at 0
   * - 45 %
     - 0.047 to 0.287
     - 0.070 to 0.312
     - stuck at 0
   * - 50 %
     - 0.06 to 0.30
     - 0.06 to 0.30
     - toggles
   * - 55 %
     - 0.066 to 0.311
     - 0.052 to 0.289
     - toggles (0.02 to 0.71 V)
   * - 60 %
     - 0.078 to 0.320
     - 0.044 to 0.274
     - stuck at vdd

The full bench at tt confirmed the first two rows (no strobe at CK at any dcc code for 40 % and
45 %). rxdqs slices each side of its differential stage with its own inverter, so a duty error,
which shifts the levels of an and ap, keeps one side from reaching its trip point against the
cross-coupled pair. rxdqs must toggle for 40 to 60 % inputs before the binding rows can be met.

At 50 % input the dcc table through the path reads as follows (CK duty over the last cycle of each
4-period code window, first code window at 12 ns). Codes 0 to 16 lose the strobe, because the CK
duty there falls below about 10 %. The path itself takes about 5.5 % off the duty at code 64.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Code 24
     - Code 40
     - Code 56
     - Code 64
     - Code 72
   * - 18.0 %
     - 33.3 %
     - 41.7 %
     - 44.5 %
     - 49.6 %

The only table deck at 50 % input that ran to its end was an earlier one whose first code window
sat at 3 ns, before the dcc rails had settled. Codes 0 to 56 lost the strobe in that run, and codes
64 to 120 gave CK duties of 43.3, 50.7, 55.6, 59.7, 63.1, 67.5, 72.7 and 83.7 %. On that table
the loop ends at code 72 (margin 55, table duty 50.7 %) with every comparator. The phase codes are
70 and 74 at +3σ, 72 and 72 nominal, and 74 and 70 at −3σ, so the offset cancels as intended.
``doc/plots/duty_loop.png`` shows the +3σ trace. A check deck at 50 % input with the phase codes
and the mean (first code window at 12 ns, rerun at a 1 ps maximum step) gave the splits below, with
periods of 166.4 to 166.5 ps, so the rails had settled. The settled CK duty at code 72 is 51.2 %
against 50.7 % in the unsettled table. The bench as a whole has printed no sch_duty figure at any
corner yet.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Code
     - CK duty
     - Split
     - CKB skew
   * - 70 (+3σ chop low, −3σ chop high)
     - 50.35 %
     - 50.67 %
     - −0.20 ps
   * - 72 (every comparator)
     - 51.20 %
     - 51.53 %
     - −0.20 ps
   * - 74 (+3σ chop high, −3σ chop low)
     - 52.14 %
     - 52.46 %
     - −0.21 ps

CPU time at tt is about 130 s for the detector deck, 650 s for a table deck and an estimated 420 s
for a check deck, so the whole bench takes about 5500 s when all five input duties reach CK, and
more when a deck is run again at a smaller step. That
is far above the 300 s of the budget. Most of it is device evaluation, because the gate, the dly
and the samplers hold about 1300 transistors that every 2 ps step must evaluate.

Failures met
------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - No operating point for the path decks (gmin and source stepping fail)
     - dly in the path, found by cutting the chain
     - start from ``uic`` with initial conditions
   * - rxdqs dead for the first nanoseconds
     - nbias charges through 2 kΩ and 200 fF from zero (0.24 V after 2.4 ns)
     - bias rails from an operating point of the bias block as initial conditions
   * - pbias at 1.04 V at the start
     - Cp ties pbias to vdd, and vdd starts at zero under ``uic``
     - left to settle within the 12 ns wait
   * - CK duty creeping by about 0.5 % a period and dead low codes
     - the dcc rails (50 fF from microamps) settle over several nanoseconds
     - first code window at 12 ns, duty read over the last cycles of each window
   * - Timestep too small at node iref (tt, 7.4 ns to 18.4 ns into 23 ns table runs)
     - the kit's FinFET model loses convergence at a few points (Gear integration, itl4 = 100, a
       1 TΩ shunt on every node and leaving vdd out of the initial conditions did not help)
     - the shared ``spice`` helper runs such a deck again at half the maximum step
