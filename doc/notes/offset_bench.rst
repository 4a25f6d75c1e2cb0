The offset bench and the mismatch draw
======================================

The offset bench (benches/offset.sh, bench offset in signoff/tisdq.toml) trims the victim's two
samplers over 16 fixed mismatch seeds, measures each one's offset after trim and computes the
offset before trim from the code it found. Each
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

The trim search
---------------

The bench trims with the search of the logic (rtl/offset_trim.sv), written out in bench elements
in benches/lib/offset_trim.sh. The code starts at 32. Decision k (0 to 5) tests bit 5 − k, which
stays set when the decision is high and is cleared when it is low, and then sets bit 4 − k. A set
bit raises the sampler's trip point, so a high q asks for a higher code. The search keeps the
highest code whose decision is high, and the residual offset lies within one step below zero.
The logic takes a seventh decision at the final code and fails its offset step with code at an
end when that decision is high at 63 or low at 0. In the bench that decision is the first one of
the input search (decision 6), taken at the final code with no test current.

The logic judges each decision on one 16-bit word (high when more than four of the sampler's
eight bits are high), while the bench takes one q a strobe period. The deck carries no noise, so
every q of a decision would be the same and one is enough.

The known-answer test offset_trim_logic_and_bench_agree, which ``make -C src test`` runs, checks
the two against each other. It runs offset_trim in Icarus and the bench elements in ngspice on
the same decision strings, checks the code after each of the seven decisions on the even and the
odd side, and checks the logic's end flag. The strings are:

========== ================================ ==========
Decisions  Codes after decisions 0 to 6     End flag
========== ================================ ==========
1111111    48 56 60 62 63 63 63             set
1111110    48 56 60 62 63 63 63             clear
1111101    48 56 60 62 63 62 62             clear
0000000    16 8 4 2 1 0 0                   set
0000001    16 8 4 2 1 0 0                   clear
0000010    16 8 4 2 1 1 1                   clear
1010101    48 40 44 42 43 42 42             clear
0101010    16 24 20 22 21 21 21             clear
0110010    16 24 28 26 25 25 25             clear
========== ================================ ==========

A walk of one code a decision, which the logic used before, needs up to 32 decisions. Each costs
a strobe period of the whole deck, which would take the transient from 2.09 ns to about 7 ns and
the bench from about 190 CPU s to about 600 CPU s at its size, against a budget of 200 CPU s. The
search costs six.

How a run works
---------------

1. A DC run of the DRAM drivers, the long channel and the termination gives the two far-end levels,
   and Vref is their mean through 200 Ω a copy.
2. ``tisdq-mismatch`` flattens one copy a seed (1 to 16) and a 17th, the ruler.
3. An operating point of copy 1 alone, with the levels at the start of the transient, gives start
   levels for every copy. The transient starts from them (uic), because ngspice finds no operating
   point for the whole deck at some seed counts.
4. One transient runs all copies side by side. Each sampler runs the trim search above over
   decisions 0 to 5, one decision a strobe period. The even sampler decides on CK rises and the
   odd one on CKB rises, so both samplers of a copy are trimmed together.
5. Decisions 6 to 10 search the sampler's input at the trimmed code. A test current into the
   receiver outputs (about 1 kΩ each) moves the input by 8 mV, 4, 2 and 1 against q, switched to the
   even sampler's value around CK rises and to the odd one's around CKB rises.
6. ``tisdq-offset`` reads each decision, with the sampler input 5 ps before the clock crossing and q
   70 ps after it. The input while the trim runs is the mean over the trim decisions. The offset
   after trim is the trip point bracketed by the search less that input, in mV at the sampler
   input. When the search never changes its decision, the offset is at least the input farthest
   from it, and that bound is the figure, so an offset beyond the 10 mV limit always fails.
7. The ruler copy's even sampler is searched at codes 8 and 56, which gives the trim step at the
   corner with rxamp in place.

The offset before trim is computed, not measured. It is the offset after trim plus (32 − code)
ruler steps, and the figures carry "computed" in their names. Measuring it at code 32 would need
its own five-decision search before the trim, which adds about 40 % to the deck (about 270 CPU s
at its size).

The bench prints each seed's offsets on standard error and writes them to ``offset_table.txt`` in
its run folder (seed, side, code, before_computed_mv, after_mv). Its figures are:

=================================== ================================================================
Figure                              Meaning
=================================== ================================================================
sch_offset_max_mv                   largest offset after trim over both samplers of every seed (row
                                    offset)
sch_offset_seeds                    seeds with both samplers measured (row offset_seeds)
sch_offset_before_computed_max_mv   largest offset before trim, computed from the code and the step
sch_offset_before_computed_sigma_mv sample sigma of the computed offsets before trim, 32 samplers
sch_trim_step_mv                    trim step from the ruler
=================================== ================================================================

Cost
----

The deck holds 2,299 transistors for 2.09 ns, which is about 192 CPU s at 0.04 CPU s an
instance-ns. The trim takes one decision a code bit because the trim gates settle within a period.

Results
-------

The figures below come from the schematic (ngspice on the SPICE netlists), from
``signoff sim signoff/tisdq.toml offset --corner CORNER`` at each corner with 16 seeds and
wires = 1. The CPU time is the bench's cpu_s figure, taken on the shared 8-core machine with a
load average of about 3.

====================================== ========= ========= =========
Figure                                 tt        ss        ff
====================================== ========= ========= =========
sch_offset_max_mv (at most 10)         2.40      3.13      3.24
sch_offset_seeds (at least 16)         16        16        16
sch_offset_before_computed_max_mv      36.5      36.1      36.9
sch_offset_before_computed_sigma_mv    12.6      13.0      12.9
sch_trim_step_mv                       2.94      2.46      3.25
trim range from the step (mV)          ±92.5     ±77.4     ±102.3
codes found                            19 to 38  17 to 39  20 to 38
offsets after trim (mV)                −2.40 to  −3.13 to  −3.24 to
                                       +0.58     +0.52     +0.45
cpu_s                                  79.9      78.1      83.4
====================================== ========= ========= =========

The few small positive offsets after trim are within the input search's ±0.5 mV. At tt the codes
run from 19 (seed 11, even, 36.5 mV before trim, computed) to 38 (seed 12, odd, −19.3 mV).

The bench ran in 78 to 83 CPU s at a load average near 3, against 192 CPU s from its size. The
time moves with the machine's load, and in a CI run with every bench side by side the same deck
took 170 to 205 CPU s, so the budget of 200 CPU s is compared with the CI log, not with these
runs.

Fault
-----

``signoff/faults/sampler_trim_polarity.patch`` feeds the two ladders to the opposite trim gates, so
a higher code lowers the trip point. The search then runs to an end of the code range, the offset
after trim is far beyond the input search, and row offset fails. The patch was applied with
``git apply`` to a copy of the project, and ``signoff sim signoff/tisdq.toml offset --corner
CORNER`` (schematic) ran there at each corner:

================================== ========= ========= =========
Patched copy                       tt        ss        ff
================================== ========= ========= =========
sch_offset_max_mv (at most 10)     17.2      20.1      13.7
samplers at code 0                 18        20        18
samplers at code 63                14        12        14
row offset                         missed    missed    missed
================================== ========= ========= =========

The ruler's search then brackets neither trip point, so the bench leaves out the figures before
trim.
