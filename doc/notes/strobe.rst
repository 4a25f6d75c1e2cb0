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

The loop results below come from five runs of the bench at tt outside CI, one input duty each
(``tools/bench-run tt FOLDER benches/strobe.sh --duties D``), run side by side (schematic). Every
input duty reaches CK, no loop ends at a code limit, and the three comparators land within one code
of each other, so the chop cancels the ±3σ offset as intended.

.. list-table::
   :header-rows: 1
   :widths: 14 22 16 16 16 16

   * - Input duty
     - codes that lose the strobe
     - code nom / +3σ / −3σ
     - smallest margin
     - split, nominal
     - split range
   * - 40 %
     - 0 to 40
     - 104 / 103 / 103
     - 23
     - 51.88 %
     - 51.62 to 51.88 %
   * - 45 %
     - 0 to 24
     - 84 / 84 / 85
     - 42
     - 51.08 %
     - 51.08 to 51.44 %
   * - 50 %
     - 0, 8 and 127
     - 66 / 67 / 67
     - 60
     - 51.25 %
     - 51.25 to 51.66 %
   * - 55 %
     - 112 to 127
     - 48 / 48 / 48
     - 48
     - 51.41 %
     - 51.41 %
   * - 60 %
     - 88 to 127
     - 30 / 30 / 29
     - 29
     - 51.56 %
     - 51.00 to 51.56 %

Over the five runs the split at the sampler pins lies between 51.00 and 51.88 %, inside the
specification's 48 to 52 %, for all five input duties with the comparator nominal and at ±3σ. The
splits sit about 1.3 points above 50 % because the table deck holds a code for only 4 periods and
the check deck for 6. The dcc rails have not settled by the end of a table window, so at 50 % input
the table gives a split of 49.8 % at code 66 where the check run gives 51.25 %. A longer table window, or a
table taken from the check deck's settling, is needed before the loop centres the split. The lane
bench's own loop shows the same offset (signoff/pending, dly-duty, names its other cause).

The earlier rxdqs held its output at one level for 40, 45 and 60 % inputs. The self-biased second
stage of the current rxdqs passes every input duty from 40 to 60 %.

Wall time at tt, one core a run, is about 220 s for the detector deck, 1,600 s for a table deck and
1,000 s for a check deck at a 1 ps maximum step. Most table and check decks lost convergence at
2 ps first, after 500 to 1,000 s, and ran again at 1 ps. A run of one input duty took 3,150 to
4,400 s, so the bench costs about 19,000 CPU s a corner against its budget of 600 s. ss and ff have
not been run with the current rxdqs.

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
   * - The dcc table at 40 % input read codes 48 to 127 as codes 8 to 88, and codes 96 to 127
       as lost
     - The dcc-to-CK delay was taken in the first code window that passed a strobe edge. At code 8
       the dcc output pulses never reached CK, so the next CK rise came 3.5 ns later and that
       delay shifted every window.
     - The delay is taken in the window nearest code 64 that passes the strobe, and a delay longer
       than a window rejects the window.
   * - Timestep too small at node iref (tt, 7.4 ns to 18.4 ns into 23 ns table runs)
     - the kit's FinFET model loses convergence at a few points (Gear integration, itl4 = 100, a
       1 TΩ shunt on every node and leaving vdd out of the initial conditions did not help)
     - the shared ``spice`` helper runs such a deck again at half the maximum step
