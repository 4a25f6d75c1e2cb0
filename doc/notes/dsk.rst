dsk, the per-bit strobe deskew
==============================

dsk delays one bit's copy of the strobe by a 6-bit code k5..k0. Every DQ bit of a byte has its own
dsk on its own branch of dist, and its output drives ckgen. The delay rises by one step for each
code, over a range of at least 48 ps at every corner, and the duty of the strobe is kept. The
logic writes the code with the strobe stopped, and the delay bench changes it the same way.

Operation
---------

The strobe passes twelve inverters, in the order input stage, a1, two buffers, a2, two buffers, b1,
two buffers, b2 and the output stage. The loaded stages a1, a2, b1 and b2 carry switched loads on
their outputs x1, x2, x3 and x4. Pair a is x1 and x2, pair b is x3 and x4. The two nodes of a pair
have opposite polarity, so a strobe edge crosses one of them with its pull-up and the other with
its pull-down, and the opposite edge does the reverse. Both stages of a pair are driven by a
restoring buffer and followed by a 4/6 follower, so the rising and falling edges collect the same
sum of delays whatever the NMOS to PMOS strength at the corner.

A load cell of weight w stands for w unit cells. It holds an NMOS capacitor of 8w fins on a plate
node m and two transmission gates of 2w fins a device. While the bit is set, one gate connects m
to the loaded node. While it is clear, the other gate connects m to a shadow node, which a 4/5
inverter drives from the input of the loaded stage, so a cell that switches on finds its plate at
the level of the node. The plate carries w × 0.15 fF of wire times cspread and wires, which is
the wire of w unit plates. Every part of a cell therefore scales with w at any wire factor, and
the weights stay binary.

Bit 0 has one cell of weight 1 on x1 and one on x2. Every other bit b has four cells of weight
2^(b-1), one on each loaded node, so a carry never moves load from one pair to the other. Every
odd code step is then one unit on each node of pair a, and every even step one unit on each node
of pair b. Pair a is built one fin stronger (15/19) than pair b (14/18) to make those two steps
equal, because with 14/18 on both the odd steps were 1.46 ps and the even ones 1.36 ps at ss.

The code pins drive a buffer pair per bit (kb, then kt), sized with the bit. dsk holds 166
transistors (24 in the strobe path, 8 shadow drivers, 110 in the 22 cells and 24 code buffers) and
49 capacitors, the transistors of the earlier netlist and 22 capacitors fewer. Every net carries 0.15 fF of wire times cspread and wires. dist loads the strobe
with seven copies of the input stage alone (dist_load), so an idle line costs two transistors.

Ports
-----

======== ========= ================================================================
Port     Direction Use
======== ========= ================================================================
in       in        strobe from dist, full swing, 6 GHz
out      out       delayed strobe to ckgen, same polarity as in
k0 to k5 in        deskew code (k5 is the MSB), full swing, 2^(b+1) fins of gate on kb
vdd      supply    0.7 V
vss      supply    ground
======== ========= ================================================================

Sizes
-----

All devices have l = 20 nm.

=============================== =========== ================================================
Device                          Fins (N/P)  Reason
=============================== =========== ================================================
input stage                     3/4         dist drives eight of them
loaded stages a1, a2            15/19       odd steps equal to even steps at ss
loaded stages b1, b2            14/18       a step of 1.38 ps at ss, a range of 50.7 ps at ff
followers u1, u3, u5, output    4/6         the same follower on every loaded node
buffers u2, u4, u6              7/9         each drives a loaded stage and a shadow driver
shadow drivers                  4/5         each drives the plates of the cells that are off
cell switches, each of the four 2w          flat steps over the code (see Design failures)
cell capacitor                  8w          a low ss to ff range ratio (see Design failures)
plate wire (not a device)       w × 0.15 fF the wire of w unit plates
code buffers of bit b           2^b         the same drive for every unit of load
=============================== =========== ================================================

Results
-------

All figures come from the schematic (ngspice on the SPICE netlists). The table below was made by
the dsk decks of the delay bench, in a copy of benches/delay.sh without its dly and ckgen decks,
with::

   tools/bench-run CORNER RUNDIR bash COPY --wires WIRES

These decks are the bench's own, and on the previous netlist the copy gave the figures of the
whole bench in CI at ss (106.0 ps and 1.95 ps). The Delay bench note explains each figure.

======================= ===== ==== ==== ==== =========== =========== ===========
Figure                  Limit tt   ss   ff   tt, wires 2 ss, wires 2 ff, wires 2
======================= ===== ==== ==== ==== =========== =========== ===========
sch_dsk_range_ps        ≥ 48  63.4 83.4 50.7 75.2        100.5       57.5
sch_dsk_step_max_ps     ≤ 1.5 1.06 1.38 0.84 1.27        1.72        0.96
sch_dsk_step_min_ps           0.84 1.16 0.67 0.97        1.38        0.73
sch_dsk_nonmonotonic    0     0    0    0    0           0           0
dsk_fall_step_max_ps          1.06 1.69 0.84 1.41        1.88        0.96
sch_dsk_duty_change_pct 0.5   0.15 0.58 0.19 0.23        1.95        0.18
sch_dsk_first_delay_ps        54.1 72.6 42.2 59.4        81.7        45.1
sch_dsk_settle_ps             0.03 0.50 0.01 0.29        0.44        0.05
cpu_dsk_s                     281  294  307  299         261         261
======================= ===== ==== ==== ==== =========== =========== ===========

The duty limit is the plan's. The largest rising step at ss (1.38 ps) lies at codes 15 to 20 and
the smallest (1.16 ps) at codes 2 and 4. No step goes back on either edge at either wire factor.
The largest falling steps at ss (1.69 ps into code 63 and 1.50 ps into code 48) follow two of the
five settle codes, whose measured falling edge lies up to 0.50 ps from its settled value
(sch_dsk_settle_ps). The unit testbench, which has no settle codes, gives 1.39 ps for both edges.

The unit testbench (benches/unit/dsk_tb.sp) steps the code from 0 to 63 on a running strobe,
three periods a code, and loads ckgen with 1.5 fF on CK and CKB. It checks that every window holds
its edges, that out has one rise and one fall a period and that the transient reached its end.
Each column is one run of ``tools/spice-run CORNER benches/unit/dsk_tb.sp RUNDIR`` (wires 1).

==================== ==== ==== ====
Figure               tt   ss   ff
==================== ==== ==== ====
dsk_range_ps         63.4 83.4 50.7
dsk_step_max_ps      1.05 1.39 0.84
dsk_step_min_ps      0.82 1.15 0.64
dsk_nonmonotonic     0    0    0
dsk_fall_step_max_ps 1.06 1.39 0.84
dsk_duty_change_pct  0.16 0.31 0.20
dsk_out_gap_faults   0    0    0
dsk_power_uw         341  272  437
==================== ==== ==== ====

At the crossings of the specification's ranges (``tools/crossed-run RUNDIR dsk_tb``, see the
Crossed corners note), the unit testbench gives a range of 54.1 ps (ff_rc) to 77.2 ps (ss_rc), a
largest step of 1.27 ps (ss_rc), no step back and a duty change of 0.23 % or less.

Design failures
---------------

The first dsk loaded two nodes through NMOS switches with NMOS capacitors. A switched node
followed a rising edge only to about vdd less a threshold, so the duty moved by 3.7 % over the
code at tt and 35.7 % at ss. The load now goes through transmission gates onto two pairs of
nodes, with two buffers between loaded stages so that each pair cancels the NMOS to PMOS
imbalance.

The next dsk held the plate of an off cell at vss and carried bit 5 on pair b alone. On a running
strobe the bit-5 cells switched on while x4 was high, and charge sharing pulled x4 from 0.66 V to
0.36 V. The shadow nodes and the bits spread over both pairs removed both causes.

With a 0.15 fF wire on every plate whatever its weight, bit 3 weighed less than bits 0 to 2
together, and the delay stepped back at each carry into bits 3 to 5 (-1.23 ps at code 16, ss). A
metal pad of (w - 1) × 0.15 fF then restored the binary weights, but at the wire factor 1 only.
At wires 2 that netlist stepped back by 0.33 ps into code 16 and by 1.59 ps into code 32 at ss
(the dsk decks cut to codes 0, 7, 8, 15, 16, 31, 32 and 63). The plate wire now grows with w.

The pad netlist had a step of 1.95 ps at ss (range 106.0 ps, and 63.4 ps at ff). The steps
alternated between pair a (odd codes) and pair b (even codes), 1.77 against 1.59 ps on average,
and both grew from code 0 to about code 21 (1.24 ps into code 2, 1.95 ps into code 21). The
unit's wire also grows by half from ff to ss with cspread, while its MOS capacitor weighs about as
much at both corners, so the range ratio of ss to ff was 1.67.

The attempts below led to the present sizes. A line that names the delay bench comes from its dsk
decks as under Results. Every other line comes from a study deck that is not kept, with one
source driver, dist, dsk and ckgen (1.5 fF on CK and CKB) for each static code, run with
``tools/spice-run CORNER DECK RUNDIR``. It gives the steps into codes 1, 2, 24 and 25 (15 to 17
on the second last line) and the range from code 0 to code 63, within 1.3 ps of the delay bench,
and a step there is the largest of those. From the followers line on, u1 and u3 are 4/6, and the
shadow drivers are 4/5 with two-fin switches unless a line names them.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Tried
     - Figures at ss, and the range at ff
     - Why
   * - plate wire alone (delay bench, codes 0 to 20)
     - steps -1.23 to 1.86 ps, 2 steps back
     - the fixed wire breaks the binary weights
   * - plate wire and pad (delay bench)
     - 106.0 ps, step 1.95 ps, ff 63.4 ps
     - a larger unit lifts the step
   * - capacitor 4 fins
     - 99.6 ps, step 1.81 ps, ff 57.7 ps
     - ratio up from 1.65 to 1.73
   * - switches 2 fins, capacitor 4 fins
     - steps 1.87 to 2.20 ps, ff 72.0 ps
     - flat over the code, but a larger unit
   * - followers u1 and u3 at 4/6
     - steps 1.34 and 1.24 ps into codes 1 and 2, 1.77 and 1.79 ps into 24 and 25, ff 60.7 ps
     - pairs balanced, but the step grows with the code
   * - loaded stages 9/11
     - 84.4 ps, steps 1.05 to 1.44 ps, ff 49.2 ps
     - not flat, ratio 1.72
   * - switches 2, capacitor 6, stages 11/14, buffers 6/7
     - 93.7 ps, step 1.56 ps, ff 56.1 ps
     - step over 1.5 ps
   * - switches 2, capacitor 10, stages 14/18, buffers 7/9, shadow 5/6
     - 92.3 ps, step 1.57 ps, ff 58.3 ps
     - step over 1.5 ps
   * - switches 2, capacitor 8, stages 13/17, buffers 6/8
     - 89.2 ps, step 1.49 ps, ff 54.9 ps
     - little margin on the step
   * - switches 2, capacitor 8, stages 14/18, buffers 7/9 (delay bench)
     - 85.3 ps, step 1.46 ps, ff 52.1 ps
     - meets both rows, odd steps 1.46 ps against 1.36 ps
   * - the same with pair a at 15/19
     - odd and even steps 1.39 and 1.36 ps
     - pairs balanced
   * - the same (delay bench, the present netlist)
     - 83.4 ps, step 1.38 ps, ff 50.7 ps
     - meets both rows

Known gaps
----------

With doubled wires (wires 2) the step at ss is 1.72 ps, because each unit then carries 0.3 fF of
plate wire. The rows are judged at the wire factor 1.

The duty change over the code at ss is 0.58 % on the delay bench, against 0.5 % in the plan, and
0.31 % on the unit testbench. The falling edges of the settle codes can account for the
difference, because 0.50 ps is 0.30 % of the period.

The power at tt is 341 µW on the unit testbench, against 182 µW before the plate wires and the
larger stages and cells.

The code buffers were not resized for the two-fin switches, so a code change takes longer to reach
the cells. This matters only for a change on a running strobe, which the logic never makes.
