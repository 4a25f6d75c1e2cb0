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
by 2 × 0.14 × vdd / 64 (about 3 mV at tt). Only resistor ratios and vdd set that difference. The
pull-up centres the ladder side near 0.6 vdd, close to rxamp's output common mode, so little
current flows in the sense resistors and the trim gates stay near the input common mode.

The code buffers have 3 NMOS and 4 PMOS fins, which give about the same on-resistance (1.8 kΩ at
tt) at both levels, so a ladder leg weighs the same whichever way its bit is set. Because every leg
carries that on-resistance, the ladder's termination goes through a like NMOS and each series
resistor is 20.9 kΩ, R plus half of it, which keeps the stages binary. Each trim gate has 5 fF to
vss against kickback. The ladder side has about 3 kΩ, so a code change settles within one strobe
period and the trim needs no waiting time.

Ports
-----

========= ========= ==============================================================
Port      Direction Function
========= ========= ==============================================================
inp, inn  in        differential input from rxamp, common mode 0.40 V to 0.47 V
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
code buffers                     3 N, 4 P   equal on-resistance at both levels
ladder termination NMOS          3          the buffers' on-resistance in the termination
output inverters                 2/2        equal load on both latch outputs
NOR latch                        3 P, 2 N   drives the demux input and its wire
run clear                        2 P, 4 N   holds qb high, series NMOS keeps the pull-down strong
================================ ========== ===================================================

Using the sampler
-----------------

The clk pin carries the gates of the 12-fin tail and four 2-fin reset PMOS devices. Each input
carries one 16-fin NMOS gate and a 25 kΩ resistor to cms, so the two samplers together load rxamp
with 25 kΩ differentially. The trim pins carry one
buffer each. q swings from vss to vdd and settles before the falling clk edge at which the demux
takes it.

Unit testbench
--------------

You run the unit testbench at one corner with::

    tools/spice-run tt benches/unit/sampler_tb.sp /work/runs/<yours>/sampler_tt

The sampler takes its input from a source of 1.3 kΩ and 6 fF a side around 0.42 V, which stands
for rxamp's output. run stays low for the first four decisions with +30 mV at the input, then the
input alternates ±30 mV at 6 Gb/s with code 32. After that the deck holds every code from 0 to 63
for ten decisions and finds its trip point by a binary search of the input that ends within
0.25 mV. Check that ``tran-end`` equals the stop time before you use the figures.

Results
-------

The unit figures come from the schematic (ngspice on the SPICE netlists), from
``tools/spice-run CORNER benches/unit/sampler_tb.sp`` at each corner with wires = 1.

============================================ ========= ========= =========
Figure                                       tt        ss        ff
============================================ ========= ========= =========
q high while run is low (of 4)               0         0         0
wrong decisions, ±30 mV                      0         0         0
clk to q, ±30 mV (ps)                        28.4      39.8      21.3
sampler power, ±30 mV at 6 GHz (µW)          35.6      28.9      46.5
trip point at code 0 (mV)                    −102.8    −84.8     −125.8
trip point at code 32 (mV)                   1.75      1.25      2.25
trip point at code 63 (mV)                   103.0     84.9      126.0
mean step (mV)                               3.27      2.69      4.00
largest step (mV)                            4.01      4.01      7.01
smallest step (mV)                           2.51      1.51      1.01
steps that do not rise                       0         0         0
============================================ ========= ========= =========

Each trip point is the input at the last of nine search decisions, so it carries ±0.25 mV and a
step between neighbours ±0.5 mV.

With rxamp in place the step is smaller, and the offset bench's ruler (a copy of the receive path
with its own mismatch) gives 2.94 mV at tt, 2.71 mV at ss and 2.94 mV at ff, so the trim range is
±92.5 mV, ±85.5 mV and ±92.7 mV there (offset bench note).

Known limits
------------

The trim step depends on the input common mode and on the impedance that drives the inputs,
because the kickback on the input gates and on the trim gates is not the same. With the source of
the unit testbench the step is larger than with rxamp in place, by 11 % at tt and 36 % at ff, and
its largest step at ff is 7 mV. The offset bench, which has the real receiver, gives the figures
that count. There the step moves by 8 % between the corners.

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
matched buffers the step there was still near zero once the ladder was halved to 20 kΩ. The
buffers' on-resistance added to every 2R leg but not to the series resistors or the termination,
so each stage weighed about 2 % light and the error gathered at the major carries (gate
difference −1.49 mV at code 31 and +1.48 mV at code 32 after the fix, against −0.30 mV and
+0.28 mV before, at tt). The termination NMOS and the 20.9 kΩ series resistors fixed it.

With 10 fF on the trim gates behind 4.7 kΩ, a code change took about 0.3 ns to settle at ss, and
the trim search of the offset bench needed two strobe periods a code bit, which put the bench far
over its CPU budget. A ladder of half the resistance and 5 fF settles within one period.

In the offset bench the trim step with rxamp in place came out 10 % to 20 % below the unit
testbench's, and the range at ss was ±73 mV. The share of the ladder swing on the trim gates was
raised from 0.126 to 0.14 (3.4 kΩ to cms) to bring the range at ss back above ±80 mV.
