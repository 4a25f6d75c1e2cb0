sampler, StrongARM with SR latch and offset trim
================================================

Design
------

sampler is a StrongARM comparator followed by an SR latch. It evaluates while clk is high and
resets while clk is low. The decision is taken on the rising edge of clk, and q holds it through
the reset phase until the next rising edge. The even sampler gets CK and the odd one CKB at its
own clk pin, and both take rxamp's outputs on inp and inn.

While clk is low, four PMOS devices pull the integrating nodes (dip, din) and the latch outputs
(outp, outn) to vdd. When clk rises, the 12-fin tail pulls the sources of the input pair and of
the trim pair down, and dip and din discharge at rates set by the four gates. The cross-coupled
latch takes the difference to full swing. Two inverters buffer the latch outputs into setp and
setn, and a NOR latch holds q. q rises when inp was above inn at the decision.

While run is low, the qb gate of the SR latch is held high and its pull-down is cut, so q is low.
This is the power-up state, and it needs no initial condition in a deck.

Offset trim
-----------

A trim pair of the same size as the input pair (16 fins a side) shares the tail and the drains.
Because the two pairs are alike and sit at the same common mode, a gate difference d on the trim
pair (tn − tp) moves the trip point by about d, whatever the tail and latch do. The trim pair is
never made larger than the input pair, and its own mismatch is no larger than the input pair's.

The gate difference comes from two 6-bit R-2R ladders (R = 20 kΩ) driven by the buffered code
between vdd and vss. tb (the inverted code) drives the tp ladder and tbb (the code again) the tn
ladder, so tn − tp rises with the code and the trip point rises with it. Each ladder output is
pulled toward cms, the input common mode sensed by two 25 kΩ resistors, through 3.4 kΩ, and toward
vdd through 73.5 kΩ. This leaves 0.14 of the ladder swing on each gate, so one code moves tn − tp
by 2 × 0.14 × vdd / 64 (2.9 mV at ss, 3.0 mV at tt, 3.2 mV at ff). Only resistor ratios and vdd
set that difference. The pull-up centres the ladder side near 0.6 vdd, close to rxamp's output
common mode, so little current flows in the sense resistors and the trim gates stay near the input
common mode.

The code buffers have 12 NMOS and 16 PMOS fins. Their on-resistance is about 0.45 kΩ at tt at
both levels (0.32 kΩ at ff to 0.72 kΩ at ss with 50 mV across the device, in a scratch operating
point not kept in the project), about 44 times below R, so the weight of a ladder leg hardly moves
with the corner or with the level of its bit. The ladder's termination goes through a like NMOS
and each series resistor is 20.2 kΩ, R plus half the on-resistance at tt, which keeps the stages
binary there. Each trim gate has 5 fF to vss against
kickback. The ladder side has about 3 kΩ, so a code change settles within one strobe period and
the trim needs no waiting time.

The trip point moves by 0.92 to 0.96 of the gate difference with the input at rxamp's common mode.
That fraction depends on the input common mode, so the step holds only while rxamp keeps its
outputs at 0.63 vdd (see Known limits).

Ports
-----

========= ========= ==============================================================
Port      Direction Function
========= ========= ==============================================================
inp, inn  in        differential input from rxamp, common mode 0.63 vdd (0.40 V floor)
clk       in        full-swing strobe, evaluates while high
run       in        full-swing, q is held low while run is low
q         out       full-swing decision, high when inp was above inn
t0 to t5  in        trim code, t5 the MSB, full-swing levels, a higher code raises the trip point
nbias     in        bias block's NMOS rail (not drawn on by the present trim)
vdd, vss  supply
========= ========= ==============================================================

The port list is ``sampler inp inn clk run q t0 t1 t2 t3 t4 t5 nbias vdd vss``.

Sizes
-----

================================ ========== ===================================================
Devices                          Fins       Reason
================================ ========== ===================================================
input pair                       16 a side  offset near 5 mV sigma from the pair
trim pair                        16 a side  same as the input pair, so the trip moves with d
tail                             12         a 3 mV decision within the clock high time at ss
latch NMOS, latch PMOS           4          regeneration within the clock high time
reset PMOS                       2          full reset of all four nodes in the low phase
code buffers                     12 N, 16 P equal on-resistance, 44 times below R
ladder termination NMOS          12         the buffers' on-resistance in the termination
output inverters                 2/2        equal load on both latch outputs
NOR latch                        3 P, 2 N   drives the demux input and its wire
run clear                        2 P, 4 N   holds qb high, series NMOS keeps the pull-down strong
================================ ========== ===================================================

Every local net, the ladder nodes included, carries 0.15 fF times cspread and wires to vss.

Using the sampler
-----------------

The clk pin carries the gates of the 12-fin tail and four 2-fin reset PMOS devices. Each input
carries one 16-fin NMOS gate and a 25 kΩ resistor to cms, so the two samplers together load rxamp
with 25 kΩ differentially. Each trim pin carries one 28-fin buffer input. q swings from vss to
vdd and settles before the falling clk edge at which the demux takes it.

Unit testbench
--------------

You run the unit testbench at one corner with::

    tools/spice-run tt benches/unit/sampler_tb.sp RUNDIR

The deck first steps the code from 0 to 63 through operating points and reads tn − tp, which gives
the ladder's own step (sampler_gate_step_mean_mv and its largest and smallest step). The
transient follows. The sampler takes its input from a source of 1.3 kΩ and 6 fF a side around
0.63 vdd, which stands for rxamp's output. run stays low for the first four decisions with +30 mV
at the input, then the input alternates ±30 mV at 6 Gb/s with code 32. After that the deck holds
every code from 0 to 63 for eleven decisions and finds its trip point by a binary search of the
input. The first move is 128 mV and the tenth 0.25 mV, so the search reaches ±255.75 mV and ends
within 0.25 mV of the trip point. Each move is made 80 ps to 110 ps after its clock edge and reaches
the input through the 1.3 kΩ source alone, so it has settled by the next decision.
sampler_trim_gain is the mean trip step over the mean gate step.

The deck prints an error line, and tools/spice-run exits non-zero, when the transient stops
before its end time or an operating point fails.

Results
-------

Figures from the schematic (transistors in ngspice, wires = 1), one
``tools/spice-run CORNER benches/unit/sampler_tb.sp RUNDIR`` at each corner.

============================================ ========= ========= =========
Figure                                       tt        ss        ff
============================================ ========= ========= =========
q high while run is low (of 4)               0         0         0
wrong decisions, ±30 mV                      0         0         0
clk to q, ±30 mV (ps)                        28.2      39.8      20.8
sampler power, ±30 mV at 6 GHz (µW)          36.5      30.2      47.3
trip point at code 0 (mV)                    −90.25    −87.24    −92.25
trip point at code 32 (mV)                   1.25      1.25      1.25
trip point at code 63 (mV)                   90.25     87.24     92.25
mean trip step (mV)                          2.87      2.77      2.93
largest trip step (mV)                       3.00      3.00      3.01
smallest trip step (mV)                      2.50      2.48      2.50
steps that do not rise                       0         0         0
mean gate step (mV)                          3.03      2.87      3.18
largest gate step (mV)                       3.03      2.89      3.18
smallest gate step (mV)                      2.97      2.68      3.17
trip step over gate step                     0.946     0.964     0.920
============================================ ========= ========= =========

Each trip point is the input at the last of ten search decisions, so it carries ±0.25 mV and a
step between neighbours ±0.5 mV. The design step is the mean gate step, 2 × 0.14 × vdd / 64.

The same deck at the six crossings of tools/lib/corner.sh gives the figures below. No crossing
makes a wrong decision or holds q high while run is low.

.. list-table::
   :header-rows: 1

   * - Crossing
     - trip range (mV)
     - mean trip step (mV)
     - largest (mV)
     - smallest (mV)
     - mean gate step (mV)
     - gate steps (mV)
     - clk to q (ps)
   * - ss_cold
     - −84.25 to 84.25
     - 2.67
     - 3.01
     - 2.48
     - 2.88
     - 2.86 to 2.88
     - 34.2
   * - ff_hot
     - −86.25 to 86.25
     - 2.74
     - 3.00
     - 2.50
     - 2.87
     - 2.67 to 2.89
     - 27.3
   * - tt_rc_low
     - −88.75 to 88.75
     - 2.82
     - 3.00
     - 2.50
     - 3.02
     - 2.80 to 3.04
     - 26.9
   * - tt_rc_high
     - −91.25 to 91.25
     - 2.90
     - 3.00
     - 2.50
     - 3.03
     - 3.03 to 3.08
     - 29.4
   * - ss_rc
     - −85.25 to 85.25
     - 2.71
     - 3.01
     - 2.48
     - 2.86
     - 2.30 to 2.91
     - 36.3
   * - ff_rc
     - −96.25 to 96.25
     - 3.06
     - 3.50
     - 3.00
     - 3.19
     - 3.17 to 3.39
     - 22.6

The offset bench (``signoff sim signoff/tisdq.toml offset --corner CORNER``, schematic) trims 16
seeds with rxamp in place.

==================================== ========= ========= =========
Figure                               tt        ss        ff
==================================== ========= ========= =========
largest offset after trim (mV)       2.70      4.49      3.06
largest offset before trim (mV)      41.1      42.5      40.2
trim step, receiver in place (mV)    2.61      2.79      2.59
trim range, 32 steps each way (mV)   ±83       ±89       ±83
==================================== ========= ========= =========

The offsets before trim are worked out by the bench from the final code and the step.

Known limits
------------

The trip point follows the gate difference by a fraction that depends on the input common mode.
At ff the same deck gave a mean step of 4.04 mV with the source at 0.42 V and 2.93 mV at 0.463 V
(0.63 vdd), against a gate step of 3.18 mV. With a 2.8 kΩ, 4 fF source at 0.42 V it gave 4.71 mV,
so the kickback on the input gates also takes part. The step therefore holds its design value only
while rxamp keeps its common-mode loop, and the offset bench, which has the real receiver, gives
the figures that count.

At 125 °C the ladder's smallest gate step falls to 2.67 mV (ss, ff_hot) and 2.30 mV (ss_rc)
against means near 2.87 mV, which the cold and typical corners do not show. With the passives at
1.2 the largest gate step rises to 3.39 mV at ff_rc against a mean of 3.19 mV. The cause of the
hot loss was not isolated. Neither shows in the trip steps, which stay within the search's
±0.5 mV of their mean.

The nbias port is in the port list for the bias block's rail, but the ladder trim draws no current
from it.

Design failures met
-------------------

A NAND SR latch connected directly to outp and outn gave about 8 mV of decision memory. The NAND
input capacitance depends on the state of q, so the latch outputs were loaded unequally after
each decision. The inverters in front of a NOR latch removed it.

The earlier trim put 63 binary-weighted trim fins a side on the tail, with references from vdd
through 300 kΩ and 450 kΩ. The bank carried 80 % of the tail current and added 10.5 mV of its own
mismatch, the step followed the supply (3.8 mV at ff), and the references took 5 ns to 10 ns to
settle after a code change and sagged under kickback. It was replaced by the single trim pair and
the two ladders.

The designs below were tried in scratch decks derived from the unit testbench, which searched the
trip point at codes 0, 21, 42 and 63 (schematic, not kept).

A clocked current DAC from nbias on dip and din moved the trip point by less than 3 mV over all 64
codes. The StrongARM discharges dip and din within a few picoseconds with hundreds of µA, so a few
tens of µA from nbias are lost, and the capacitance of the DAC's source nodes made the trip point
move with the code out of order. It would have needed a bank far larger than the input pair.

With the trim gates on a fixed fraction of vdd, the trim range was ±71 mV at ss and ±121 mV at ff
with a 0.42 V input, because the trim pair then sat up to 40 mV away from the input common mode
and its gain moved by about 1 % a mV. The gates now ride on the sensed input common mode.

With 2-fin PMOS devices in the code buffers, the step from code 31 to 32 was 0.5 mV against 3 mV,
because the PMOS on-resistance is higher than the NMOS one and every leg changes level there. With
matched 3/4-fin buffers (1.8 kΩ) the buffers' on-resistance added to every 2R leg but not to the
series resistors or the termination, so each stage weighed about 2 % light. The termination NMOS
and series resistors of R plus half the on-resistance fixed it at tt, but with the on-resistance at
a ninth of R the weights still moved with the corner. The ladder alone then gave gate steps of
2.26 mV to 2.82 mV at ss and 3.08 mV to 3.33 mV at ff (scratch operating-point sweep, not kept),
against 2.68 mV to 2.89 mV and 3.17 mV to 3.18 mV with the present 12/16-fin buffers.

With 10 fF on the trim gates behind 4.7 kΩ, a code change took about 0.3 ns to settle at ss, and
the trim search of the offset bench needed two strobe periods a code bit, which put the bench far
over its CPU budget. A ladder of half the resistance and 5 fF settles within one period.

In the offset bench the trim step with rxamp in place came out 10 % to 20 % below the unit
testbench's, and the range at ss was ±73 mV. The share of the ladder swing on the trim gates was
raised from 0.126 to 0.14 (3.4 kΩ to cms) to bring the range at ss back above ±80 mV.

The unit testbench used to read a mean step of 4.00 mV and a largest step of 7.0 mV at ff. Two
faults of the deck caused most of it. Its source sat at 0.42 V, below rxamp's output, where the
trip point follows the gate difference by 1.27. Its search moved the input 110 ps to 140 ps after
each edge, through two 8 ps poles, so a 64 mV move was still about 3 mV short at the next decision
and trip points near ±32 mV and ±64 mV were misread by up to 3 mV. Its first move of 64 mV also
limited the search to ±127.75 mV, which the trim passes at ff_rc with the source at 0.42 V. The
deck now centres the source on 0.63 vdd, moves the input right after q settles, without the data
filter, and starts at 128 mV.
