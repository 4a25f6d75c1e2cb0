dsk, the per-bit strobe deskew
==============================

dsk delays one bit's copy of the strobe by a 6-bit code k5..k0. Every DQ bit of a byte has its own
dsk on its own branch of dist, and its output drives ckgen. The delay rises by one step for each
code, over a range of at least 48 ps at every corner, and the duty of the strobe is kept.

Operation
---------

The strobe passes twelve inverters, in the order input stage, a1, two buffers, a2, two buffers, b1,
two buffers, b2 and the output stage. The four stages a1, a2, b1 and b2 carry switched loads.
Pair a (nodes x1 and x2) carries bits 0 to 4 and pair b (nodes x3 and x4) carries bit 5, so each
loaded node holds at most 32 units, about 20 ps of added delay at ss.

The two loaded nodes of a pair have opposite polarity. A strobe edge therefore crosses one of them
with its pull-up and the other with its pull-down, and the opposite strobe edge does the reverse.
Each loaded stage is driven by a restoring buffer and followed by one, so both stages of a pair
see the same input edge and the same follower. The rising and falling strobe edges then collect
the same sum of delays whatever the NMOS to PMOS strength at the corner, and the duty at out does
not move with the code. Without the buffers, a2 was driven by the slow edge of x1, and the duty
changed by 1.6 ps over the code at ss (see below).

A load cell of weight w is a transmission gate (2w fins each side) from its node to an NMOS
capacitor (4w fins), with an NMOS hold device (2w fins) that keeps the capacitor node at vss while
the gate is off. Every device of a cell scales with w, so the weights are binary to the fin. Bit b
has one cell of weight 2^b on each node of its pair. Only the total load of a node sets its delay,
so the 31 codes inside pair a rise strictly, and the one carry that moves load between pairs
(31 to 32) is kept in step by giving both pairs the same neighbours.

The weights are binary rather than thermometer-coded in the upper bits. With bits 0 to 4 on one
pair, every carry below 32 only moves load within the same two nodes and cannot fall, and the one
carry between pairs rests on the matched neighbours. Thermometer units of 16 spread over two pairs
would put carries between pairs at 16, 32 and 48 and cost a decoder. The capacitors are NMOS only,
because the buffered pairs already cancel the difference between the loads a single capacitor
type shows to rising and falling edges. A PMOS capacitor beside each NMOS one gave the same duty
change in the exploratory decks, at 12 more devices.

The code pins drive a buffer pair per bit inside the block (kb, then kt), sized with the bit. The
switch gates couple the strobe into these nets, and a bit keeps its weight only if its nets are
held as firmly, for its load, as those of the other bits.

dsk holds 96 transistors: 24 in the strobe path, 48 in the twelve load cells and 24 in the code
buffers. dist loads the strobe with seven copies of the input stage alone (dist_load), so an idle
line costs two transistors.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Use
   * - in
     - in
     - strobe from dist, full swing, 6 GHz
   * - out
     - out
     - delayed strobe to ckgen, full swing, same polarity as in
   * - k0 to k5
     - in
     - deskew code (k5 is the MSB), full-swing levels, two fins of gate per unit of weight
   * - vdd
     - supply
     - 0.7 V
   * - vss
     - supply
     - ground

Sizes
-----

All devices have l = 20 nm.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Device
     - Fins (N/P)
     - Reason
   * - input stage
     - 3/4
     - a light load on dist, which drives eight of them
   * - loaded stages a1, a2, b1, b2
     - 7/9
     - about 0.85 ps a unit at ff and 1.3 ps at ss with the cells below
   * - buffers and output stage
     - 2/3
     - light followers, so the loaded node sees little extra load
   * - cell switch, each side
     - 2w
     - low resistance next to the capacitor, so the cell acts as one capacitance
   * - cell capacitor
     - 4w
     - sets the unit with the switch diffusion
   * - cell hold
     - 2w
     - holds the capacitor node while the cell is off
   * - code buffers of bit b
     - 2^b
     - the same drive for every unit of load

Testbench
---------

benches/unit/dsk_tb.sp steps the code up from 0 to 63 inside one transient. A pulse source with
15 ps edges and 50 % duty drives two kit inverters, which drive dist, so dsk sees the real strobe
edge and the seven idle lines beside it. out drives a copy of the ckgen input stage (3/4 fins) and
the two stages on its output. Each code pin is driven by a one-fin kit inverter from a pulse
source, one source a bit, as an up-counter. The block has its own supply (Vdsk) for the power
figure.

Each code is held for three strobe periods. The edges of the first period after a change are not
measured, because cells that switch on share charge with their node while it is high and move the
next edge by up to 0.5 ps at ss. The rising and falling input edges of the second period are
timed to the output edges they cause, and they leave the block before the next change. The deck
checks that every window holds its edges, that out has one rise and one fall a period over the
whole sweep (no runt and no lost pulse), and that the transient reached its end. Run it at one
corner with::

   tools/spice-run ss benches/unit/dsk_tb.sp work/dsk/ss

It costs about 140 instances over 32.8 ns, about 100 CPU s a corner.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning
   * - dsk_range_ps
     - rising-edge delay at code 63 less that at code 0
   * - dsk_step_max_ps, dsk_step_min_ps
     - largest and smallest step between neighbouring codes (rising edge)
   * - dsk_nonmonotonic
     - steps that do not increase (rising edge)
   * - dsk_fall_*
     - the same for the falling edge
   * - dsk_duty_change_pct
     - spread over the 64 codes of the falling-edge delay less the rising-edge delay, over the
       period
   * - dsk_delay_code0_ps
     - rising-edge delay from in to out at code 0
   * - dsk_in_duty_min_pct, dsk_in_duty_max_pct
     - duty at in over the measured periods
   * - dsk_out_edges, dsk_out_gap_faults
     - output edges checked, and edges closer than half a period or further than one and a half
       periods from the last one of the same direction
   * - dsk_power_uw
     - average power from Vdsk over the sweep

Results
-------

The figures below come from the schematic (ngspice on the SPICE netlists), one run of
``tools/spice-run CORNER benches/unit/dsk_tb.sp`` at each locked corner with the wire factor 1.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - dsk_range_ps
     - ≥ 48
     - 64.74
     - 79.83
     - 54.77
   * - dsk_step_max_ps
     - ≤ 1.5
     - 1.09
     - 1.41
     - 0.91
   * - dsk_step_min_ps
     -
     - 0.66
     - 0.47
     - 0.79
   * - dsk_nonmonotonic
     - 0
     - 0
     - 0
     - 0
   * - dsk_fall_range_ps
     -
     - 65.01
     - 80.01
     - 54.85
   * - dsk_fall_step_max_ps
     -
     - 1.10
     - 1.42
     - 0.93
   * - dsk_fall_step_min_ps
     -
     - 0.55
     - 0.44
     - 0.59
   * - dsk_fall_nonmonotonic
     -
     - 0
     - 0
     - 0
   * - dsk_duty_change_pct
     - ≤ 0.5 (plan)
     - 0.16
     - 0.12
     - 0.12
   * - dsk_delay_code0_ps
     -
     - 58.5
     - 80.6
     - 44.1
   * - dsk_in_duty_min_pct to max
     -
     - 49.80 to 49.81
     - 49.68 to 49.69
     - 49.88 to 49.89
   * - dsk_out_gap_faults (of 383 or 384 edges)
     - 0
     - 0
     - 0
     - 0
   * - dsk_power_uw
     -
     - 115
     - 94
     - 147
   * - CPU time of the deck (s)
     -
     - 101
     - 99
     - 111

The steps shrink along each pair, from 1.41 ps at the first code to about 1.1 ps at the last at
ss, because the follower of a loaded node takes less of each added unit as the node slows. The
smallest step is the carry from 31 to 32, where the load moves from pair a to pair b. Pair b is
about half an LSB lighter than pair a there (0.47 ps at ss, 0.66 ps at tt).

Design failures
---------------

The first dsk loaded two nodes through NMOS switches with NMOS capacitors. A switched node
followed a falling edge fully but a rising edge only to about vdd less a threshold, so the two
edges saw different loads. The duty moved by 3.7 % over the code at tt and 35.7 % at ss, where the
high pulse of codes 54 to 63 vanished, and the range at ff was 44.6 ps. The load now goes through
transmission gates onto four nodes in two pairs.

With the pairs built from back-to-back loaded stages, a2 was driven by the slow edge of x1 and its
follower by the slow edge of x2. The pair then no longer cancelled the NMOS to PMOS imbalance, which
moves from the PMOS side at ss to the NMOS side at ff, and the duty changed by about 1.6 ps over the
code at ss in an exploratory deck (static codes, not kept). Two buffers now separate every loaded
stage from the next.

In the same exploratory decks, pair b had a light output stage behind it and no buffer pair in
front, and the carry from 31 to 32 fell by one to two LSB, or became a negative step. With the same
buffers around both pairs it is within about half an LSB.

With the code held for two periods in this testbench, the rising edge measured 65 ps after a
change was moved by up to 0.5 ps where cells switched on, and the steps at codes such as 32, 48
and 56 at ss read 0.17 ps to 1.7 ps. Three-period holds with the first period left out give steps
that follow the load.

Known gaps
----------

The range at ff is 54.8 ps, above the 48 ps row and just short of the 55 ps aimed at for margin.
A larger unit raises the largest step at ss, which is 1.41 ps, towards the 1.5 ps row, because the
steps at the start of each pair are about a quarter larger than those at its end. A hold device of
w fins in place of 2w gave 53.5 ps at ff and 1.38 ps at ss.

The delay at code 0 is 44 to 81 ps, against 17.5 to 32 ps for the first dsk, because the strobe
now passes twelve stages. The strobe path is longer by the same amount.

A code change moves the edges of the period in flight by up to 0.5 ps, without runts.

With every wire load doubled (``tools/spice-run CORNER benches/unit/dsk_tb.sp DIR 2``, schematic),
the range is 83.3 ps at ss and 56.3 ps at ff, the duty change 0.10 % and 0.14 %, and no step falls.
The largest step at ss grows to 1.52 ps on the rising edge and 1.53 ps on the falling edge, at the
first code of a pair, which is over the 1.5 ps row. The wire loads add to every loaded node and
make the first unit of each pair weigh more. tt was not run with doubled wires.

The duty change holds only near 50 % at in. With the source duty moved to 48 % and 52 % (the
testbench with the pulse width changed, ss, schematic), in carried 47.7 % and 51.7 %, and the duty
change over the code grew to 0.63 % and 0.82 %, over the 0.5 % plan. At ss the loaded nodes do not
settle fully inside the shorter half period, so the delay of each edge depends on the duty, more
so as the load grows. The range (80.3 ps and 79.1 ps) and the largest step (1.40 ps) hardly moved.
tt and ff were not run at other input duties.
