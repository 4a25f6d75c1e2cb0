dsk, the per-bit strobe deskew
==============================

dsk delays one bit's copy of the strobe by a 6-bit code k5..k0. Every DQ bit of a byte has its own
dsk on its own branch of dist, and its output drives ckgen. The delay rises by one step for each
code, over a range of at least 48 ps at every corner, and the duty of the strobe is kept. The
logic writes the code with the strobe stopped, and the delay bench changes it the same way.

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
scales with w. The plate carries its 0.15 fF wire and a metal capacitor of (w - 1) times 0.15 fF,
so the fixed load of a cell scales with w too, and the weights stay binary.

Bit 0 has one cell of weight 1 on x1 and one on x2. Every other bit b has four cells of weight
2^(b-1), one on each loaded node. Each node therefore carries 31 or 32 units at code 63, and a
carry never moves load from one pair to the other. If the code changes on a running strobe, the
edge in flight is about halfway along the line. It has passed pair a under the old code and
meets pair b under the new one, and because every bit is spread evenly over the two pairs, its
delay moves by about half a step. The next measured edge therefore follows a pulse of nearly the
normal width.

The code pins drive a buffer pair per bit inside the block (kb, then kt), sized with the bit, so
every bit switches its cells at the same time after a code change.

dsk holds 166 transistors: 24 in the strobe path, 8 in the shadow drivers, 110 in the 22 load
cells and 24 in the code buffers. Every net carries 0.15 fF of wire times cspread and wires. dist loads the strobe with seven copies of the input stage alone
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
   * - plate pad (metal, not a device)
     - (w - 1) x 0.15 fF
     - with the plate wire, 0.15 fF a unit of weight
   * - code buffers of bit b
     - 2^b
     - the same drive for every unit of load

Testbench
---------

benches/unit/dsk_tb.sp steps the code up from 0 to 63 inside one transient. A pulse source with
15 ps edges and 50 % duty drives two kit inverters, which drive dist, so dsk sees the real strobe
edge and the seven idle lines beside it. out drives ckgen, whose CK and CKB each carry 1.5 fF for
the sampler and demux clock pins. Each code pin is driven by a one-fin kit inverter from a pulse
source, one source a bit, as an up-counter. The block has its own supply (Vdsk) for the power
figure.

Each code is held for three strobe periods, and the rising and falling input edges of the second
period are timed to the output edges they cause. The deck checks that every window holds its
edges, that out has one rise and one fall a period over the whole sweep (no runt and no lost
pulse), and that the transient reached its end. You run it at one corner with::

   tools/spice-run ss benches/unit/dsk_tb.sp RUNDIR

It costs about 230 instances over 32.8 ns. The rows are judged on the delay bench (see the Delay
bench note), which changes every code with the strobe stopped and loads ckgen with the samplers
and demuxes.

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
   * - dsk_out_edges, dsk_out_gap_faults
     - output edges checked, and edges closer than half a period or further than one and a half
       periods from the last one of the same direction
   * - dsk_power_uw
     - average power from Vdsk over the sweep

Results
-------

All figures come from the schematic (ngspice on the SPICE netlists) with the wire factor 1.

Each column below is one run of ``signoff sim signoff/tisdq.toml delay --corner CORNER`` with
the netlist above.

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
     - 80.9
     - not run
     - not run
   * - sch_dsk_step_max_ps
     - ≤ 1.5
     - 1.44
     - not run
     - not run
   * - sch_dsk_step_min_ps
     -
     - 0.89
     - not run
     - not run
   * - sch_dsk_nonmonotonic
     - 0
     - 0
     - not run
     - not run
   * - sch_dsk_duty_change_pct
     - 0.5 (plan)
     - 0.42
     - not run
     - not run
   * - sch_dsk_first_delay_ps
     -
     - 52.8
     - not run
     - not run
   * - sch_dsk_settle_ps
     -
     - 0.20
     - not run
     - not run
   * - cpu_dsk_s
     -
     - 265
     - not run
     - not run

The largest step at tt (1.44 ps, code 20 to 21) is a step that sets bit 0, which sits on pair a
alone. The dsk decks have not been run at ss or ff with the full bench yet. Against the earlier bench, which
stepped the code every period with 1.5 fF on CK and CKB, the range at tt grew from 60.5 ps to
80.9 ps. The plate wires and pads add about a third to every unit of load.

The unit testbench was last run before the plate wires and pads were added. It then gave a range
of 60.5, 75.1 and 51.3 ps and a largest step of 1.05, 1.31 and 0.88 ps at tt, ss and ff, with no
step back, a duty change of at most 0.14 % and 182 µW at tt.

Design failures
---------------

The first dsk loaded two nodes through NMOS switches with NMOS capacitors. A switched node
followed a falling edge fully but a rising edge only to about vdd less a threshold, so the duty
moved by 3.7 % over the code at tt and 35.7 % at ss. The load now goes through transmission gates
onto four nodes in two pairs. With the pairs built from back-to-back loaded stages the pair no
longer cancelled the NMOS to PMOS imbalance, so two buffers now separate every loaded stage from
the next.

The next dsk held the plate of an off cell at vss and carried bit 5 on pair b alone. On the
running-strobe bench the bit-5 cells switched on while x4 was high, and charge sharing with their
plates pulled x4 from 0.66 V to 0.36 V. A carry also moved 31 units between the pairs while an
edge was between them. The shadow nodes and the bits spread over both pairs remove both causes.
The buffers u2, u4 and u6 were then raised from 2/3 to 4/5 fins and the capacitors from 4 to 5
fins, which gave the version above.

With the 0.15 fF wire on every cell plate and no pad, every cell carried the same fixed load
whatever its weight. Bit 3 then weighed less than bits 0 to 2 together, and the delay stepped back
at each carry into bits 3 to 5 (-0.07 ps at code 8 and -1.23 ps at code 16 over codes 0 to 20 at
ss, with steps of up to 1.86 ps). The pad of (w - 1) times 0.15 fF restores the binary weights.

The plate loads add about a third to every unit, so the step and the range grow with them. The
cut-down runs below used a copy of the delay bench limited to the codes named, through
``tools/bench-run ss RUNDIR`` (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - Figures at ss
     - Why it misses
   * - plate wire alone (codes 0 to 20, and dsk_ends for the range)
     - range 81.0 ps, steps -1.23 to 1.86 ps, 2 steps back
     - the fixed wire per cell breaks the binary weights
   * - plate wire with the pad (codes 0 to 33 in a cut-down run, then every code in the delay
       bench)
     - range 104.5 ps (dsk_ends), steps 1.24 to 1.95 ps over codes 0 to 33, no step back
     - the larger unit lifts the step above 1.5 ps

A third attempt, with fewer capacitor fins, was not run. A linear estimate from the runs above
(arithmetic, not simulated) gives about 83 ps at ss with a step near 1.5 ps and 50 ps at ff with
two fins, and 75 ps at ss and 45 ps at ff with one. No fin count then meets both the step at ss
and the range at ff, so the ratio of the ss range to the ff range has to fall, for example with
stronger loaded stages or a smaller wire share in each unit.

Known gaps
----------

dsk_step is missed at ss in the cut-down run (1.95 ps against 1.5 ps), because the plate wires and
pads lift every unit by about a third. Two attempts are recorded under Design failures, and the
full bench has not yet run the dsk decks at ss.

The duty change over the code is 0.42 % at tt, against 0.5 % in the plan.

The dsk decks hold 499 instances, of which the samplers and demuxes on CK and CKB are 286, and
cost 265 CPU s at tt (see the Delay bench note for the whole bench). The unit testbench still
loads ckgen with 1.5 fF on each side and has not been run with the plate loads.

The duty change was not run with input duties other than 50 %, nor with doubled wire loads.
