Delay bench, dly and dsk in the strobe path
============================================

The delay bench steps the strobe delay line (dly) and the per-bit deskew line (dsk) through their
codes inside the strobe path, with the blocks before and after them in place. For each block it
reports the range, the largest step between adjacent codes and the number of steps that do not
increase. It also reports the tap-boundary steps of dly and the duty change of dsk. Each block is
swept in one transient, with its code pins driven from PWL sources.

Strobe path
-----------

A pulse source with 20 ps edges and 50 % duty at 6 GHz drives two kit inverters (4 fins each),
which feed dcc at code 64. dcc drives dly, dly drives dist, dist drives dsk and dsk drives ckgen.
CK and CKB are each loaded by kit copies of the clock input stages of one sampler and one demux.
The sampler copy holds the tail (12 fins), the input pair (16 fins each), the trim devices lumped
into one 63-fin pair, the latch and the four reset devices. The tail drain swings with the clock,
so its charge is part of the pin load. The demux copy is its pair of clock buffers (2 fins) with
24 fins of gate load on each buffer output. The sampler inputs sit at 0.455 V and 0.405 V and the
trim gates at 0.43 V, so the samplers resolve the same way at every edge.

ngspice finds no operating point for the path at ff, so each sweep starts from initial conditions
(uic). A small deck first finds the bias rails of the bias block alone at the corner, and the sweep
starts with vdd and those rails at their levels. The first code is held for twelve periods while
dcc and the rails settle.

Code sweeps
-----------

.. list-table::
   :header-rows: 1
   :widths: 10 50 18 22

   * - Sweep
     - Codes, in time order
     - Other block
     - Hold
   * - dly
     - 0 to 64, then 127, 128, 191, 192, 255, 256, 319, 320, 383, 384, 447, 448 and 511
       (78 codes, 47.9 ns)
     - dsk at code 32
     - 3 periods for codes 0 to 64, 6 periods for the rest
   * - dsk
     - 0 to 63 (64 codes, 34.4 ns)
     - dly at code 256
     - 3 periods

A code is applied a quarter period after a source rise, with 20 ps edges on every pin that
changes. The output edges taken for a code lie in the last 300 ps of its hold. The first of them
has met the new code at the early mux of dly or at the first loaded stage of dsk, even at ss, and
the last has left the block before the next change. Each window holds one or two rising output
edges. The codes that follow a jump in the dly list are held for six periods, because every DAC
cell and both mux trees change at once and the delay takes about three periods to settle at ss.

The dly list measures every step of the first tap (codes 0 to 64) and every tap-boundary step,
(c, 63) to (c + 1, 0). The blends of taps 1 to 7 are not measured, so a step inside those taps is
not known from this bench. A full dly sweep (512 codes at three periods) would take about 256 ns
of transient, or about 80 CPU minutes a corner. Every dsk code is measured.

Measurement
-----------

The delay of a code is taken from the rising edge at the block input (dout for dly, sout for dsk)
to the rising edge it causes at the block output (yout, kout). dly delays the strobe by up to two
periods, so an output edge cannot be paired with the input edge just before it. Each output edge
is therefore timed by ``tisdq-meas steps`` against the next input edge, whose period is exact. The
first code of each sweep delays the strobe by less than a period, so its delay is one period less
that time. The whole periods in flight are then followed from code to code, and because a step
between listed codes is far below half a period, the count cannot slip.

The range is the delay of the highest code minus that of the lowest. The step figures are taken
over pairs of codes that differ by one, so the gaps in the dly list never count as steps. The duty
change of dsk is the spread over its codes of the falling-edge delay minus the rising-edge delay,
as a percentage of the period.

A code whose output has no rising or no falling crossing of vdd/2 in its window has lost the
strobe. Such codes are left out of the tables and counted, and the block's row figures are then
printed under other names (``dsk_passed_range_ps`` in place of ``sch_dsk_range_ps``), so the rows
are missing and the bench exits with an error.

Running the bench
-----------------

Signoff runs the bench as ``benches/delay.sh --wires $wires`` from the project root, one corner a
run. To run it by hand, you set the variables that signoff would set and call the script from the
root.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Variable
     - Value
   * - SIGNOFF_DIR
     - a run folder of your own under work/
   * - SIGNOFF_HEADER
     - a file with the corner's models and .temp, and the vdd, rspread and cspread parameters
   * - SIGNOFF_NETLIST
     - ip/\*.sp concatenated
   * - SIGNOFF_CORNER, SIGNOFF_VDD
     - corner name and its supply
   * - SPICE_USERINIT_DIR
     - a folder whose .spiceinit sets num_threads=1 and loads the BSIM-CMG OSDI

Figures go to standard output as ``name = value`` and progress to standard error. The run folder
keeps the decks, the waveforms (dly.txt, dsk.txt), the schedules and window lists, and the tables
of delay against code (dly.table, dsk.table and dsk_fall.table, in ps).

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Meaning
   * - sch_dly_range_ps
     - delay of code 511 minus that of code 0
   * - sch_dly_step_max_ps
     - largest step over the 70 measured pairs of adjacent codes
   * - sch_dly_nonmonotonic
     - measured adjacent pairs whose delay does not increase
   * - dly_boundary_step_c_ps
     - step from (c, 63) to (c + 1, 0), for c = 0 to 6
   * - sch_dsk_range_ps
     - delay of code 63 minus that of code 0
   * - sch_dsk_step_max_ps, sch_dsk_nonmonotonic
     - as for dly, over all 63 steps
   * - dsk_duty_change_pct
     - duty change over the dsk code
   * - dly_delay_code0_ps, dsk_delay_code0_ps
     - delay at code 0
   * - dly_codes_measured, dly_steps_measured
     - 78 codes and 70 steps (64 and 63 for dsk)
   * - dly_window_spread_ps, dsk_window_spread_ps
     - largest spread of the edges within one window, which shows whether each code has settled
   * - path_power_mw
     - supply power of the path and its clock loads during the dsk sweep
   * - cpu_dly_s, cpu_dsk_s, cpu_s
     - CPU seconds of the two sweeps and of the whole bench

Results
-------

The figures below were measured with the cells in ip/ as they stood when the runs began (dly as
committed with its unit testbench, dcc at code 64). The tt column is one run of the bench. At ss
the dsk sweep comes from a run that stopped on the lost codes, measured afterwards with the same
functions, and the dly sweep from a second run with the final holds. The tt and ss runs started
from the operating point with a four-period lead, before the start from initial conditions was
needed at ff. At ff the two sweeps were run one after the other, and their waveforms were measured
again with the bench's functions after the change to the period count.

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
     - 155.7
     - 177.4
     - 153.7
   * - sch_dly_step_max_ps
     - ≤ 2
     - 1.58
     - 2.99
     - 0.95
   * - sch_dly_nonmonotonic
     - 0
     - 0
     - 0
     - 3
   * - dly boundary steps, c = 0 to 6 (ps)
     -
     - 1.06, 0.94, 0.95, 1.58, 0.89, 0.83, 1.00
     - 1.62, 0.94, 1.04, 2.99, 1.10, 1.58, 2.08
     - 0.95, 0.79, 0.87, 0.55, 0.80, 0.49, 0.83
   * - dly fine steps in tap 0 (ps)
     -
     - 0.005 to 0.51
     - 0.09 to 0.79
     - -0.12 to 0.62
   * - dly_delay_code0_ps
     -
     - 95.7
     - 124.1
     - 78.2
   * - dly_window_spread_ps
     -
     - 0.05
     - 0.03
     - 0.08
   * - sch_dsk_range_ps
     - ≥ 48
     - 52.9
     - lost (74.4 over codes 0 to 53)
     - 44.6
   * - sch_dsk_step_max_ps
     - ≤ 1.5
     - 0.98
     - lost (5.93 over codes 0 to 53)
     - 0.81
   * - sch_dsk_nonmonotonic
     - 0
     - 0
     - lost (0 over codes 0 to 53)
     - 0
   * - dsk codes lost
     -
     - 0
     - 10 (codes 54 to 63)
     - 0
   * - dsk_duty_change_pct
     - 0.5 (plan)
     - 3.66
     - 35.7 over codes 0 to 53
     - 3.27
   * - dsk_delay_code0_ps
     -
     - 23.1
     - 32.1
     - 17.5
   * - dsk_window_spread_ps
     -
     - 0.14
     - 0.15
     - 0.08
   * - path_power_mw
     -
     - 0.465
     - not measured
     - 0.539
   * - cpu_dly_s, cpu_dsk_s
     - 60 for both (plan)
     - 990, 718
     - 795, about 615
     - 1161, 724

The CPU time is about 30 times the 60 s planned for this bench. The path, the clock loads and the
bias come to about 520 transistors, and ASAP7 costs 20 to 25 CPU s a nanosecond of transient at a
1 ps step on this machine, so even the dsk sweep alone needs about 700 s.

Blocks that miss a row
----------------------

dly misses the step row at ss, where the tap-boundary step from (3, 63) to (4, 0) is 2.99 ps and
that from (6, 63) to (7, 0) is 2.08 ps. The fine steps inside tap 0 stay below 0.8 ps, and the
range and monotonicity rows pass at tt and ss. At ff dly misses the monotonicity row. The steps
from code 3 to 4, 7 to 8 and 15 to 16 fall by 0.04 ps, 0.12 ps and 0.06 ps, where a binary carry
moves the lower DAC bits to the early rails while one larger cell moves to the late rails, so the
DAC cells do not match at ff. In dly I would also check the match of the binary cells at ff
(mirror fins against their half-unit bias) before adding any range. The boundary step is set by the difference
between the late path through tap c + 1 at f = 63 and the early path through the same tap at
f = 0, which reach the blend through different pass-gate positions in the two trees. The largest
step is at c = 3, where all three coarse bits change. In dly I would make the early and late
trees reach each tap through matching pass-gate positions, and check whether the unequal tap
spacing at ss (21.4 ps to 23.6 ps) comes from the tap buffers' loads.

dsk passes every row at tt. At ff its range is 44.6 ps, short of the 48 ps row, and at ss it
stops passing the strobe above code 53. At ss the falling-edge delay rises to code 36 and then
falls while the rising-edge delay keeps growing, so the high pulse narrows until it vanishes. Over
codes 0 to 53 the steps exceed 1.5 ps from code 46 on. The duty change also misses the 0.5 % plan
at tt (3.66 %) and ff (3.27 %). The load capacitors are switched by NMOS
devices alone, so a switched node follows a falling edge fully but a rising edge only to about
vdd less a threshold, and the two edges see different loads. In dsk I would switch the capacitors
with transmission gates or pair each NMOS capacitor with a PMOS one, so that both edges see the
same load, and size the two loaded stages so that the largest load still completes an edge well
within half a period at ss. The unit capacitor then needs to grow by about a tenth to give 48 ps
at ff, which keeps the tt step near 1.1 ps.

Problems met on the way
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Problem and cause
     - Fix
   * - With a 2 ps maximum step both sweeps stopped with a timestep too small at a code edge,
       within the first few nanoseconds at tt.
     - The step is 1 ps, which costs about 1.7 times the CPU time.
   * - With two-period dsk holds and windows timed at CK, code 7 at tt showed a 3.2 ps spread
       inside its window and a false nonmonotonic step, because the window began before the edge
       that had met the new code reached CK.
     - Delays are timed at the block output, and every dsk code is held for three periods.
   * - With three-period holds throughout, the dly codes after each jump in the list had not
       settled at ss (0.52 ps spread at code 320, and the delay at code 256 still moving).
     - Those codes are held for six periods. The largest spread at ss is now 0.03 ps.
   * - At ff ngspice found no operating point for the path (singular matrix at the MOS capacitors,
       then a timestep too small at the initial point). A .nodeset on the bias rails and rshunt
       did not help. A start from uic with only the bias rails set left pbias 0.7 V too high,
       because vdd rose behind the pbias filter capacitor.
     - The sweeps start from uic with vdd and the bias rails set, and the first code is held
       for twelve periods.
   * - At ss dsk passes no edge above code 53, and the steps measurement then found a window
       with no crossing and ended the bench without figures.
     - Lost codes are detected, counted and left out, and the block's row figures are withheld.
   * - After the uic start, a count of crossings from time zero put the ff dsk delay at code 0
       one period low (−149 ps), because the outputs cross vdd/2 while the path settles.
     - The first code is taken to delay by less than a period, which holds for code 0 of both
       blocks at every corner (at most 124 ps).
   * - The dly delay reaches two periods, so the input edge just before an output edge is not the
       one that caused it.
     - Each output edge is timed against the next input edge and the periods in flight are
       followed, as described under Measurement.

Limits of the bench
-------------------

The clock loads are kit copies of the sampler and demux clock input stages. Instances of
ip/sampler.sp and ip/demux.sp in their place would add about 580 transistors and roughly double
the CPU time.
The dutydet inputs, which ckgen also drives in the slice, are not loaded here.
