The offset bench and the mismatch draw
======================================

The offset bench (benches/offset.sh, bench offset in signoff/tisdq.toml) trims the victim's two
samplers over 16 fixed mismatch seeds and measures each one's offset before and after trim. Each
seed is one copy of the receive path as it sits in the slice: the controller pad (xpad), the
termination (xterm, on), the receiver (xrx, cal high) and both samplers (xsme on CK, xsmo on CKB),
each sampler loaded with the demux's 1-fin input stage. With cal high the pad is cut off and the
receiver's input is tied to Vref, as in the logic's trim step, so the samplers see the receiver's
own offset times its gain as well as theirs.

Mismatch
--------

Every transistor gets its own threshold offset through the BSIM-CMG instance parameter delvtrand,
with sigma = 15 mV / sqrt(nfin). The value is drawn by ``tisdq-mismatch`` from a hash of the seed
and the device's instance path below the copy's top cell (``xsme.ninp``, ``xrx.ninpp``). The paths
are those of the slice's top cell, so a block placed alone and the same block inside the slice draw
the same offset for the same seed, and adding or renaming another device moves no other draw. The
two samplers share one subcircuit text but differ in path, so they draw apart. The kit's models
carry no mismatch of their own, and the draw is the project's.

You flatten a cell with its offsets by::

    build/bin/tisdq-mismatch --top offset_copy --seed 3 --name copy_s3 --list list.txt cells.sp copy.sp

which writes the flattened subcircuit, every transistor with ``delvtrand=...``, on standard output,
and each transistor's path, fins, sigma and offset in mV to the list. The tool refuses an unknown
cell, an instance whose nodes do not match its subcircuit's ports, a transistor without nfin or
with a delvtrand of its own, an unknown transistor model and an unbalanced line.

How a run works
---------------

1. A DC run of the DRAM drivers, the long channel and the termination gives the two far-end levels,
   and Vref is their mean through 200 Ω a copy.
2. ``tisdq-mismatch`` flattens one copy a seed (1 to 16) and a 17th, the ruler.
3. An operating point of copy 1 alone, with the levels at the start of the transient, gives start
   levels for every copy. The transient starts from them (uic), because ngspice finds no operating
   point for the whole deck at some seed counts.
4. One transient runs all copies side by side. Bench logic for each sampler (bench elements, not
   IP) runs the successive-approximation trim of the logic: the code starts at 32 and moves by 16,
   8, 4, 2 and 1 toward q after the first five decisions, and drops by one after the sixth if q was
   low, so both samplers of a copy are trimmed together, one code decision a strobe period.
5. The next five decisions search the sampler's input at the trimmed code. A test current into the
   receiver outputs (about 1 kΩ each) moves the input by 8 mV, 4, 2 and 1 against q, switched to the
   even sampler's value around CK rises and to the odd one's around CKB rises.
6. ``tisdq-offset`` reads each decision, with the sampler input 5 ps before the clock crossing and q
   70 ps after it. The input while the trim runs is the mean over the trim decisions. The offset
   after trim is the trip point bracketed by the search less that input, in mV at the sampler
   input. When the search never changes its decision, the offset is at least the input farthest
   from it, and that bound is the figure, so an offset beyond the 10 mV limit always fails.
7. The ruler copy's even sampler is searched at codes 8 and 56, which gives the trim step at the
   corner with rxamp in place. The offset before trim is the offset after trim plus (32 − code)
   steps.

The bench prints each seed's offsets on standard error and writes them to ``offset_table.txt`` in
its run folder (seed, side, code, before, after). Its figures are:

============================== =====================================================================
Figure                         Meaning
============================== =====================================================================
sch_offset_max_mv              largest offset after trim over both samplers of every seed (row offset)
sch_offset_seeds               seeds with both samplers measured (row offset_seeds)
sch_offset_before_max_mv       largest offset before trim
sch_offset_before_sigma_mv     sample sigma of the offsets before trim, 32 samplers
sch_trim_step_mv               trim step from the ruler
============================== =====================================================================

Cost
----

The deck holds 2,299 transistors for 2.09 ns, which is about 192 CPU s at 0.04 CPU s an
instance-ns. The trim takes one decision a code bit because the trim gates settle within a period.
The offset before trim comes from the ruler rather than from a search of its own, which would cost
five more periods.

Results
-------

The figures below come from the schematic (ngspice on the SPICE netlists), from
``signoff sim signoff/tisdq.toml offset --corner CORNER`` at each corner with 16 seeds and wires = 1.
The trim range is ±31.5 steps of the ruler, and the CPU time is the user time of the whole bench
process on the shared 8-core machine.

================================== ========= ========= =========
Figure                             tt        ss        ff
================================== ========= ========= =========
sch_offset_max_mv (at most 10)     2.40      3.16      3.06
sch_offset_seeds (at least 16)     16        16        16
sch_offset_before_max_mv           36.5      38.6      35.0
sch_offset_before_sigma_mv         12.6      13.6      12.3
sch_trim_step_mv                   2.94      2.71      2.94
trim range from the step (mV)      ±92.5     ±85.5     ±92.7
codes found                        19 to 38  17 to 38  20 to 38
CPU s, bench process               228       196       226
================================== ========= ========= =========

The offsets after trim lie between −3.2 mV and +0.6 mV over the three corners. The search stops on
the highest code whose trip point is still below the input, so the residual sits below zero within
about one step, and the few small positive values are within the search's ±0.5 mV. At tt the codes
run from 19 (seed 11, even, 36.5 mV before trim) to 38 (seed 12, odd, −19.3 mV).

The bench runs over its 200 CPU s budget at tt and ff by 14 % and 13 %, although its size (2,299
transistors for 2.09 ns) gives 192 CPU s at 0.04 CPU s an instance-ns. The runs shared the 8 cores
with a load average near 8.5, and the same bench took 170 s to 216 s at tt in earlier runs that
differed only in wire loads and buffer sizes, so the time moves by about 20 % with the load. The
bench logic's state nodes add about 15 % to the Newton iterations.

Fault
-----

``signoff/faults/sampler_trim_polarity.patch`` feeds the two ladders to the opposite trim gates, so
a higher code lowers the trip point. The search then walks to the end of the code range, the offset
after trim is far beyond the search, and row offset fails. With the patch applied to a copy of the
project, ``signoff sim signoff/tisdq.toml offset --corner tt`` (schematic) ended every sampler at
code 0 or 63, printed sch_offset_max_mv = 17.2 (the search's bound) and missed row offset. The
ruler's search then brackets neither trip point, so the bench leaves out the figures before trim.
ss and ff were not run with the patch.
