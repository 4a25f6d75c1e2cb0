dsk, the per-bit strobe deskew
==============================

dsk delays one bit's copy of the strobe by a 6-bit code k5..k0. Every DQ bit of a byte has its own
dsk on its own branch of dist, and its output drives ckgen. The delay rises by one step for each
code, over a range of at least 48 ps at every corner, and the duty of the strobe is kept. The
delay bench changes the code every strobe period, so a new code must settle within one period.

Operation
---------

The strobe passes twelve inverters, in the order input stage, a1, two buffers, a2, two buffers, b1,
two buffers, b2 and the output stage. The four stages a1, a2, b1 and b2 carry switched loads on
their outputs x1, x2, x3 and x4. Pair a is x1 and x2, pair b is x3 and x4.

The two loaded nodes of a pair have opposite polarity. A strobe edge therefore crosses one of them
with its pull-up and the other with its pull-down, and the opposite strobe edge does the reverse.
Each loaded stage is driven by a restoring buffer and followed by one, so both stages of a pair
see the same input edge and the same follower. The rising and falling strobe edges then collect
the same sum of delays whatever the NMOS to PMOS strength at the corner, and the duty at out does
not move with the code. The follower of x3 (u5) has the same size as the output stage, which
follows x4.

A load cell of weight w is an NMOS capacitor (5w fins) on a plate node m, with two transmission
gates of w fins a side. While the bit is set, one gate connects m to the loaded node. While it is
clear, the other gate connects m to a shadow node, which a small inverter (3/4 fins) drives from
the input of the loaded stage. The shadow follows the loaded node, so a cell that is switched on
finds its plate at the level of the node and shares no charge with it. Every device of a cell
scales with w, so the weights are binary to the fin.

Bit 0 has one cell of weight 1 on x1 and one on x2. Every other bit b has four cells of weight
2^(b-1), one on each loaded node. Each node therefore carries 31 or 32 units at code 63, and a
carry never moves load from one pair to the other. When the code changes, the opposite strobe edge
of the same period is about halfway along the line. It has passed pair a under the old code and
meets pair b under the new one, and because every bit is spread evenly over the two pairs, its
delay moves by about half a step. The next measured edge therefore follows a pulse of nearly the
normal width.

The code pins drive a buffer pair per bit inside the block (kb, then kt), sized with the bit, so
every bit switches its cells at the same time after a code change.

dsk holds 166 transistors: 24 in the strobe path, 8 in the shadow drivers, 110 in the 22 load
cells and 24 in the code buffers. dist loads the strobe with seven copies of the input stage alone
(dist_load), so an idle line costs two transistors.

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
     - about 0.8 ps a step at ff and 1.2 ps at ss with the cells below
   * - first buffer after x1 and x2 (u1, u3)
     - 2/3
     - a light follower, so the loaded node sees little extra load
   * - first buffer after x3 (u5) and output stage
     - 4/6
     - the output stage drives ckgen, and u5 matches it for pair b
   * - second buffers (u2, u4, u6)
     - 4/5
     - each drives a loaded stage and a shadow driver
   * - shadow drivers
     - 3/4
     - follow the loaded node closely enough, and 4/5 only adds delay
   * - cell switches, each of the four
     - w
     - the off switches on a node set most of its delay at code 0
   * - cell capacitor
     - 5w
     - sets the unit, and the range at ff above 48 ps
   * - code buffers of bit b
     - 2^b
     - the same drive for every unit of load

Testbench
---------

benches/unit/dsk_tb.sp steps the code up from 0 to 63 inside one transient. A pulse source with
15 ps edges and 50 % duty drives two kit inverters, which drive dist, so dsk sees the real strobe
edge and the seven idle lines beside it. out drives ckgen, whose CK and CKB each carry 1.5 fF for
the sampler and demux clock pins, as in the delay bench. Each code pin is driven by a one-fin kit
inverter from a pulse source, one source a bit, as an up-counter. The block has its own supply
(Vdsk) for the power figure.

Each code is held for three strobe periods, and the rising and falling input edges of the second
period are timed to the output edges they cause, so the testbench gives the settled delay of every
code. The deck checks that every window holds its edges, that out has one rise and one fall a
period over the whole sweep (no runt and no lost pulse), and that the transient reached its end.
Run it at one corner with::

   tools/spice-run ss benches/unit/dsk_tb.sp work/dsk/ss

It costs about 230 instances over 32.8 ns, about 350 CPU s at ff. The delay bench (see the
Delay bench note) steps the code every period and is the check that a change settles in time.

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

All figures come from the schematic (ngspice on the SPICE netlists) with the wire factor 1.

The unit testbench was run once at each locked corner with ``tools/spice-run CORNER
benches/unit/dsk_tb.sp /work/runs/dsk/unit/CORNER``.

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
     - 60.50
     - 75.11
     - 51.27
   * - dsk_step_max_ps
     - ≤ 1.5
     - 1.05
     - 1.31
     - 0.88
   * - dsk_step_min_ps
     -
     - 0.75
     - 1.00
     - 0.62
   * - dsk_nonmonotonic
     - 0
     - 0
     - 0
     - 0
   * - dsk_fall_range_ps
     -
     - 60.57
     - 75.15
     - 51.21
   * - dsk_fall_step_max_ps
     -
     - 1.05
     - 1.31
     - 0.88
   * - dsk_fall_step_min_ps
     -
     - 0.77
     - 1.03
     - 0.62
   * - dsk_fall_nonmonotonic
     -
     - 0
     - 0
     - 0
   * - dsk_duty_change_pct
     - ≤ 0.5
     - 0.07
     - 0.14
     - 0.10
   * - dsk_delay_code0_ps
     -
     - 52.9
     - 72.0
     - 40.6
   * - dsk_in_duty_min_pct to max
     -
     - 49.80 to 49.81
     - 49.69 to 49.69
     - 49.88 to 49.89
   * - dsk_out_gap_faults (of 383 or 384 edges)
     - 0
     - 0
     - 0
     - 0
   * - dsk_power_uw
     -
     - 182
     - 144
     - 237

The steps alternate, because bit 0 sits on pair a alone. A code that sets bit 0 adds one unit to
x1 and x2, and the next code moves that unit to x3 and x4, where it weighs a little less. The
largest step at ss (1.31 ps) is the first kind, the smallest (1.00 ps) the second. The power is
higher than that of the earlier dsk (115 µW at tt), because the shadow drivers swing the plates
of the cells that are off.

The delay bench steps the code every period (see the Delay bench note). It was run once at each
corner with ``tools/bench-run CORNER /work/runs/dsk/delay/CORNER benches/delay.sh --wires 1``, with
the netlist above. Its dsk figures are the same as those of the dsk decks run alone in the last
attempt below (v5).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - sch_dsk_range_ps
     - ≥ 48
     - 60.49
     - 75.05
     - 51.26
   * - sch_dsk_step_max_ps
     - ≤ 1.5
     - 1.04
     - 1.34
     - 0.88
   * - sch_dsk_step_min_ps
     -
     - 0.79
     - 0.98
     - 0.62
   * - sch_dsk_nonmonotonic
     - 0
     - 0
     - 0
     - 0
   * - sch_dsk_duty_change_pct
     - ≤ 0.5
     - 0.10
     - 0.45
     - 0.09
   * - sch_dsk_first_delay_ps
     -
     - 50.7
     - 68.4
     - 39.2
   * - cpu_dsk_s
     -
     - 276
     - 250
     - 279
   * - cpu_dly_s
     -
     - 1,244
     - 1,106
     - 1,384

The falling edges, measured in the second pass of the sweep, show no step back at any corner, and
their largest step is 1.04 ps at tt, 1.39 ps at ss and 0.88 ps at ff (dsk_fall.fig in the run
folders of the dsk decks run alone). The machine was shared and heavily loaded during these runs.
The same dly deck took 755 to 904 CPU s in the earlier runs of the first table row below, so the
CPU figures here are about 1.5 times those of the earlier runs for the same work.

The largest and smallest rising steps at one period a code are within 0.05 ps of the settled ones
from the unit testbench, and the falling steps at ss within 0.09 ps. The duty change at ss is
0.45 %, against 0.14 % in the unit testbench, and the difference comes from the codes above 40
(see Known gaps).

Design failures
---------------

The first dsk loaded two nodes through NMOS switches with NMOS capacitors. A switched node
followed a falling edge fully but a rising edge only to about vdd less a threshold, so the two
edges saw different loads. The duty moved by 3.7 % over the code at tt and 35.7 % at ss, where the
high pulse of codes 54 to 63 vanished, and the range at ff was 44.6 ps. The load now goes through
transmission gates onto four nodes in two pairs.

With the pairs built from back-to-back loaded stages, a2 was driven by the slow edge of x1 and its
follower by the slow edge of x2. The pair then no longer cancelled the NMOS to PMOS imbalance, and
the duty changed by about 1.6 ps over the code at ss in an exploratory deck (static codes, not
kept). Two buffers now separate every loaded stage from the next.

The next dsk held the plate of an off cell at vss, carried bits 0 to 4 on pair a and bit 5 on
pair b, and used two-fin switches a unit. Its unit testbench figures were within their limits,
but the delay bench, which changes the code every period, gave the figures in the first row of the
table below. At ss its code-63 delay was 160 ps, so near code 63 the code changed only a few
picoseconds before the next measured edge entered. A waveform of the ss sweep at code 32 (falling edges,
/work/runs/dsk/probe0) showed two faults. The bit-5 cells switched on while x4 was high, and
charge sharing with their plates pulled x4 from 0.66 V to 0.36 V. The carry also moved 31 units
from pair a to pair b while the opposite strobe edge was between the pairs, so that edge took the
old load of pair a and the new load of pair b. It reached out about 35 ps late, the high pulse at
x3 became a runt, and the measured falling edge came 16 ps early. The shadow nodes and the bits
spread over both pairs remove both causes.

The later attempts were run with the dsk decks of the delay bench alone (a copy of
benches/delay.sh without its dly decks, in /work/runs/dsk/dskbench.sh) in the run folders named
in the table. A dash marks a corner that was not run.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 14 18

   * - Attempt (run folder)
     - Range (ps) tt/ss/ff
     - Step max (ps) tt/ss/ff
     - Steps back tt/ss/ff
     - Duty change (%) tt/ss/ff
     - Code-0 delay at ss (ps)
   * - plate held at vss, bit 5 on pair b (delay bench, /work/runs/final/delay_CORNER)
     - 65.6/80.7/55.6
     - 1.50/2.90/1.63
     - 0/1/0
     - 1.42/9.92/0.27
     - 79.1
   * - shadow cells, bits spread, 4-fin capacitors, buffers 2/3 (/work/runs/dsk/v/v2)
     - 56.7/71.6/47.6
     - 0.99/1.31/0.83
     - 0/0/0
     - 0.34/0.74/0.20
     - 81.3
   * - as above with 2-fin switches (/work/runs/dsk/v/v3, ss and ff)
     - –/90.1/60.8
     - –/2.27/1.13
     - –/0 (1 falling)/0
     - –/1.92/0.35
     - 89.3
   * - as v2 with 5-fin capacitors (/work/runs/dsk/v/v4, ss)
     - –/79.3/–
     - –/1.43/–
     - –/0/–
     - –/0.92/–
     - 81.2
   * - 5-fin capacitors, resized buffers and output stage (/work/runs/dsk/v/v5)
     - 60.5/75.0/51.3
     - 1.04/1.34/0.88
     - 0/0/0
     - 0.10/0.45/0.09
     - 68.4

v2 settled within a period, but its range at ff was under 48 ps and its duty changed by 0.74 % at
ss. Two-fin switches (v3) raised the range, but also the fixed load of the off switches, and the
code-63 delay at ss grew to 180 ps, longer than a period, so the changes fell on the measured
edges. Five-fin capacitors (v4) gave the range, but the code-63 delay at ss of 160 ps left too
little time again, and the largest falling step was 1.72 ps. A static deck of the line at codes 0
and 63 (ss and ff, in /work/runs/dsk/stage) then showed that u2, u4 and u6 at 2/3 fins, each
driving a loaded stage and a 4/5 shadow driver, cost about 10 ps each and moved the duty by 1.1 ps
between codes 0 and 63. With 4/5 fins there, 3/4 shadow drivers, and a 4/6 output stage matched
by u5, the code-0 delay at ss fell from 81 ps to 68 ps and the static duty change to 0.2 ps (v5,
the version in the netlist).

Known gaps
----------

The duty change at ss in the delay bench is 0.45 %, close to the 0.5 % limit. It grows from code
40 upwards, where the code-63 delay of 143 ps leaves about 12 ps between the change and the next
measured edge. A shorter line at ss would give more margin.

The dsk decks cost 250 to 279 CPU s a corner in the delay bench runs above, against 92 to 104
CPU s for the earlier dsk in the runs of the first attempt. Scaled by the dly deck, which took
about 1.5 times as long in these runs, dsk costs about 1.8 times as much as before, because it
holds 166 transistors instead of 96. Added to the earlier dly figures, that estimate puts the
bench at about 930 CPU s at ss and above its 1,000 CPU s at tt and ff until dly is made leaner. Spreading each bit over one pair made of an early and a late node (x1 with x4, x2
with x3) would also split every change between the two halves of the line, with 12 cells instead
of 22. It was not tried.

The duty change was not run with input duties other than 50 %, nor with doubled wire loads.
