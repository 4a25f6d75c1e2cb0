Delay bench
===========

The delay bench measures every code of the strobe delay line (dly) and of the per-bit deskew
line (dsk) at one corner, one strobe period a code, with the codes stepped inside one transient.
Each block runs in its own deck with a real strobe source in front of it and its next stage behind
it, so that one block's failure does not touch the other's rows. The sweeps are timed and measured
by ``tisdq-stim schedule`` and ``tisdq-meas sweep`` (see measurements.rst), so no figure comes
from shell arithmetic.

Decks
-----

Every deck starts from the supply and bias levels (``uic``), because the blocks have no operating
point that ngspice finds at ff. A first deck finds the bias rails of the bias block alone, and the
sweeps start with vdd and those rails in place. Sixteen periods then pass before the first measured
edge, so that the DAC bias of dly settles.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Deck
     - Circuit
     - Codes
   * - dly_taps
     - source, dly, dist input stages
     - 0, 64, ..., 448 and 511, five periods each
   * - dly
     - as dly_taps
     - 0 to 511, one period each
   * - dsk_ends
     - source, dsk, ckgen
     - 0, 32 and 63, five periods each
   * - dsk
     - as dsk_ends
     - 0 to 63 for the rising edges, then 0 to 63 again for the falling edges, one period each
   * - ckgen
     - nine copies of ckgen, each behind its own two inverters from an ideal strobe
     - none, seven periods

The source is a 6 GHz pulse with 20 ps edges and 50 % duty through two kit inverters (4 fins). dly
is loaded by copies of the two inverters at the input of dist (4/6 fins, then 12/16 fins into the
4 fF distribution wire). dsk is loaded by ckgen, whose CK and CKB each carry 1.5 fF for the clock
pins of a sampler and a demux. Code pins are PWL sources with 20 ps ramps from ``tisdq-stim codes``.

CK to CKB skew
--------------

The ckgen deck holds a nominal ckgen and eight copies flattened by ``tisdq-mismatch`` with seeds 1
to 8, every device's threshold offset drawn at 15 mV over the root of its fin count, as in the
offset bench. Each copy's pins carry the 1.5 fF and wire of the dsk deck. ``tisdq-meas duty2`` pairs
every CK crossing after 0.5 ns with the nearest opposite CKB crossing, and the row ckgen_skew of
the project's configuration (at most 0.5 ps) takes the largest magnitude over the nine copies as
``sch_ckgen_skew_ps``. Run alone at each corner with ``tools/bench-run`` (the ckgen part of the
bench, about 16 CPU s), the deck gives 0.32 ps at tt, 0.36 ps at ss and 0.29 ps at ff, and 0.11,
0.07 and 0.13 ps for the nominal copy (schematic).

Code changes
------------

A code is measured on one input edge, and its pins change midway between the passages of two
measured edges through the coded part of the block. For dly that part runs from the tap buffers to
the output, about 75 ps (0.45 T) at ss, so a change has about 45 ps of margin on each side. The
passage ends at the input edge plus the delay, which is estimated for every code by linear
interpolation between the codes of the dly_taps deck. Those codes are held five periods and
changed midway between measured edges, so they need no estimate. The falling edges of a dly_taps
period pass with the code settled too, which gives the duty shift of dly at the nine tap codes.

A dsk code acts on the whole block, so its passage is its whole delay, estimated from the dsk_ends
deck. Both edges of one period cannot pass dsk under one code at ss, so the dsk codes are stepped
twice: the first pass places the changes for the rising edges and the second, half a period later,
for the falling edges. If an end code of dsk_ends is lost, the dsk sweep runs with each change half
a period before its edge.

Measurement
-----------

``tisdq-meas sweep`` takes each code's input edge from its schedule window and follows the output
edge from code to code, so a delay of more than a period is counted in whole periods. A code whose
output shows no edge, or two edges of one direction, within half a period of the expected time is
lost. A lost code sets that block's row figures to ``nan``, so the rows fail and the other block's
rows are still judged. Range, step and monotonicity are taken over the rising edges. The duty
change is the spread over the codes of the falling-edge delay less the rising-edge delay, in
percent of the period.

Each deck's log is copied to the command output, where signoff judges it for ngspice errors. A
transient deck must print ``tran-end`` with its last time point and stop time as numbers, and the
bench fails when the last time point falls short. A deck that stops on ``timestep too small`` runs
once more at a 0.5 ps maximum step, and only the log of that second run is printed.

Running the bench
-----------------

You run the bench at one corner from the project root with::

   signoff sim signoff/tisdq.toml delay --corner tt --out /path/to/run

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
   * - sch_dly_taps_duty_change_pct
     - duty change of dly over the nine tap codes
   * - sch_dsk_range_ps, sch_dsk_step_max_ps, sch_dsk_nonmonotonic
     - as for dly, over codes 0 to 63
   * - sch_dsk_duty_change_pct
     - duty change of dsk over its 64 codes (0.5 % in the plan)
   * - cpu_dly_s, cpu_dsk_s, cpu_s
     - CPU seconds of the dly decks, the dsk decks and the bench

Results
-------

Each column is one run of ``signoff sim signoff/tisdq.toml delay --corner CORNER`` with the bench
as committed and the cells in ip/ of this branch (schematic, wire factor 1). dsk is the version
in ip/dsk.sp at the time of the runs.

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
     - 155.1
     - 176.3
     - 153.8
   * - sch_dly_step_max_ps
     - ≤ 2
     - 4.93
     - 13.96
     - 0.96
   * - sch_dly_nonmonotonic
     - 0
     - 6
     - 16
     - 0
   * - sch_dly_taps_duty_change_pct
     -
     - 0.99
     - no value (code 511 lost its falling edge); 5.23 in a second run after the fix below
     - 2.04
   * - sch_dsk_range_ps
     - ≥ 48
     - 53.0
     - 63.7
     - 45.4
   * - sch_dsk_step_max_ps
     - ≤ 1.5
     - 0.99
     - 1.30
     - 0.85
   * - sch_dsk_nonmonotonic
     - 0
     - 0
     - 0
     - 0
   * - sch_dsk_duty_change_pct
     - 0.5 (plan)
     - 3.06
     - 10.0
     - 3.56
   * - cpu_dly_s, cpu_dsk_s
     - 1,000 for both (plan)
     - 1,177, 65
     - 1,043, 95
     - 1,038, 55

dly meets its three rows at ff. At tt and ss the step and monotonicity rows fail at the tap
boundaries, where the line does not settle within one period (see dly.rst). The bench itself needs about 290 instances for 88 ns in the dly sweep, so it stays above
its 1,000 CPU s until dly is made leaner.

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
   * - With each dly code changed midway between two rising edges, the change met the falling
       edge of the code before, and the code after each tap boundary read up to 4.7 ps early.
       Moving the change to just after the falling edge was worse (31 steps back at tt), because
       the big carries then had only about 17 ps before the rising edge.
     - The midway placement is kept. The remaining error is the line's own settling, and it is
       reported against dly.
   * - At ss the dly_taps deck lost the falling edge of code 511, so the dly duty change had no
       value. The decks stopped two periods after the last edge window, and the falling output
       edge of code 511 comes about 2.4 periods after its window at ss.
     - The decks now stop three periods after the last window. The three columns above were run
       before this change.
