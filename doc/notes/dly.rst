dly, the strobe delay line
==========================

dly delays the corrected strobe by a 9-bit code, 64c + f, where c = c2c1c0 picks a coarse tap
and f = f5..f0 blends that tap with the next one. The strobe runs down eight current-starved
inverter pairs, with taps t0 to t8 about 17 ps apart at tt. Two pass-gate trees pick tap c and tap
c + 1, and a blend stage weights them 64 − f and f + 1 with a current DAC, so the fine range is
one tap at every corner and the delay rises with the code.

Operation
---------

The input inverter drives t0, and each section holds two identical starved inverters, so every
edge sees one falling and one rising transition a tap. Every tap drives one 3-fin tap buffer, and
the mid node of every section drives a copy of that buffer with a floating output. One starved
stage after t8 gives t8 the gate load of the other taps.

The early tree passes tap c and the late tree tap c + 1, both under c0, c1 and c2 directly. A
dummy pass-gate pair gives the end buffers (u0 and u8) the load of the others. After a buffer,
tap c becomes a and tap c + 1 becomes b.

The blend node mix is pulled by two legs. Each leg has one NMOS and one PMOS switch between mix
and its own pair of DAC rails, and bit k steers cell k to the late rails when it is high. One unit
cell always feeds each pair, so the legs carry 64 − f and f + 1 units of 2.5 µA (162.5 µA in
all). The step is one 65th of a tap, and the step from (c, 63) to (c + 1, 0) is two 65ths. The late
leg pulls down only while a and b are both high and pulls up only while both are low. Each rail
has a dump switch to the far supply, driven one inverter after its leg drive, which keeps every
cell conducting between edges. Cmix keeps the blend edge slower than a tap, and two inverters
restore the edge for dist. The rising edge of out comes from the PMOS half of the DAC and the
falling edge from the NMOS half.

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
     - strobe from dcc, full swing, 6 GHz
   * - out
     - out
     - delayed strobe to dist, full swing, same polarity as in
   * - c0, c1, c2
     - in
     - coarse code c (c2 is the MSB), static levels
   * - f0 to f5
     - in
     - fine code f (f5 is the MSB), static levels
   * - nbias, pbias
     - in
     - shared bias rails, 5 µA a fin
   * - vdd, vss
     - supply
     - 0.7 V and ground

Sizes
-----

All devices have l = 20 nm, and dly holds 284 BSIM-CMG devices. Every local net carries 0.15 fF
times cspread and the wire factor.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - Device
     - Fins
     - Reason
   * - tap mirrors (Nsrc, Npsrc), tap switches
     - 12, 2
     - a short tap, because the boundary step grows with the tap delay
   * - tap buffers and mid loads, pass gates
     - 3, 2
     - the mid copy matches the tap load, three pass gates in series a tree
   * - DAC cell k, steering
     - 2^(k−1), twice that
     - bit 0 and the unit cells from a half-unit bias, cells saturated while mix crosses
   * - NMOS and PMOS leg switches
     - 48, 32
     - about 40 mV at 162.5 µA, and the rising swing completes at f = 63
   * - NMOS and PMOS dump switches
     - 16, 24
     - the full rail current about a threshold from the far supply
   * - Cmix, output inverters
     - 4 fF, 2 then 6
     - the late leg joins before mix crosses, and out drives the dist input

Testbench
---------

``benches/unit/dly_tb.sp`` measures 44 codes in one transient. The strobe comes in bursts of two
periods (15 ps edges through two kit inverters) and stays low while the code changes, 200 ps
before its burst, as the logic writes dly with the gate closed. A code is measured on the second
rising edge of its burst, and its settling error is the first edge's delay less the second's. The
load is the two input stages of dist. The codes are 0, 1, 510 and 511, the codes (c, 62), (c, 63),
(c + 1, 0) and (c + 1, 1) at every tap boundary, and 12 fine codes in tap 3. The duty change is
taken over the codes 64c and 511 (dly_duty_change_pct) and over all 44 codes
(dly_duty_change_all_pct). The deck exits with an error when the transient stops early, when an
edge is missing, or when a burst leaves out after the next code change. Run it with::

   tools/spice-run CORNER benches/unit/dly_tb.sp RUNDIR

Figures
-------

Schematic, wire factor 1, one run of the command above at each corner. The rising edge carries
the rows (range at least 90 ps, steps at most 2 ps, no step that fails to increase).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - delay at code 0 (ps)
     - 89.7
     - 121.5
     - 66.8
   * - dly_range_ps
     - 139.8
     - 182.7
     - 111.5
   * - dly_step_max_ps
     - 0.54
     - 1.15
     - 0.40
   * - dly_nonmonotonic (of 31 steps)
     - 7
     - 0
     - 7
   * - rising steps at the seven tap boundaries (ps)
     - −1.23 to −0.95
     - 0.52 to 1.15
     - −1.57 to −1.50
   * - falling steps at the tap boundaries (ps)
     - −0.36 to −0.14
     - 2.87 to 3.16
     - −0.78 to −0.71
   * - duty of out less duty of in at the tap codes (%)
     - −0.71 to +0.10
     - −7.72 to −5.70
     - +1.86 to +2.53
   * - dly_duty_change_pct, nine tap codes
     - 0.80
     - 2.03
     - 0.67
   * - dly_duty_change_all_pct, 44 codes
     - 1.19
     - 2.78
     - 0.73
   * - dly_settle_max_ps
     - 0.99
     - 1.77
     - 0.50
   * - CPU time of the deck (s)
     - 187
     - 179
     - 224

The crossed corners (``tools/crossed-run RUNDIR dly_tb``, schematic) give a range of 128.6 to
160.9 ps and a largest step of 0.44 to 1.39 ps. Seven steps go back at ff_hot, tt_rc_low, ss_cold
and ss_rc, and none at tt_rc_high and ff_rc, so the boundary error follows the passives more than
the devices.

Where the duty moves
--------------------

The table splits the path at ss into its segments, from a deck with a continuous 6 GHz strobe and
one dly per code, each with its own bias block and the unit testbench's load, read on the sixth
period (``tools/spice-run ss DECK RUNDIR``, schematic, deck not kept). Each figure is the segment's
delay for the rising edge of in less that for the falling edge, so a positive figure lowers the
duty of out.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Segment (ps)
     - 0
     - 64
     - 192
     - 256
     - 511
   * - chain to tap c
     - −0.88
     - −0.69
     - −0.43
     - −0.35
     - +0.09
   * - tap buffer
     - 2.07
     - 2.10
     - 2.31
     - 2.06
     - 2.42
   * - tree
     - 2.88
     - 4.13
     - 3.20
     - 5.45
     - 4.27
   * - mux buffer a
     - −1.91
     - −1.76
     - −1.87
     - −1.43
     - −1.68
   * - blend, a to mix
     - 14.92
     - 15.64
     - 15.41
     - 16.39
     - 17.20
   * - restoring inverters
     - −7.21
     - −7.20
     - −7.20
     - −7.17
     - −6.64
   * - duty of out less duty of in (%)
     - −5.9
     - −7.3
     - −6.8
     - −9.0
     - −9.4

Three parts move with the code. The blend adds 15 to 17 ps, because the PMOS cells pull mix up
faster at low f and the NMOS cells fall short at high f. Its rising fine steps grow from 0.11 to
0.50 ps a code, while the falling ones shrink from 0.36 to 0.23 ps, so inside one tap the duty
bows by 2.1 points in the continuous deck and 2.8 points in the unit testbench. The trees add 2.9
to 5.5 ps, differently for every tap, because each pass gate kicks its select line as an edge
passes and the complements c0b to c2b come from one-fin inverters. The chain moves by only 0.12 ps
a tap, and the buffers and restoring inverters add a constant offset.

Design failures
---------------

* Selected taps were slower than the rest while the pass gates hung on the chain (30 ps against
  18 ps). Every tap now drives one buffer, and the end buffers get a dummy pass-gate pair.
* The blend node could not swing with the DAC cells on mix, and the cell gates bounced by ±0.1 V
  when the cells were switched at their gates. The cells now sit at the rails with their gates on
  nbias and pbias, and bit k steers the cell current.
* The first fine step went back at ss while the late rails carried nothing at f = 0, and the
  binary carries stepped back at ff while a rail without a path let its cells leave saturation. A
  unit cell feeds the late rails at every code, and the dump switches keep every cell conducting.
* The duty moved with the tap while only the tap nodes carried a buffer (5.31 % over the tap codes
  at ss). The mid loads bring it to 2.03 %.

Tap boundary attempts
---------------------

The step from (c, 63) to (c + 1, 0) goes back at tt and ff. At (c, 63) the edge of tap c + 1 runs
through the late leg, and at (c + 1, 0) through the early leg, which turns its opposite switch off
at its own edge while the late leg did so a tap earlier. Unless stated otherwise each attempt ran
the unit testbench cut to codes 190 to 193 and 254 to 257 with ``tools/spice-run CORNER``
(schematic, decks not kept). The figure is the rising step from 255 to 256 (nominal 0.5 ps).

.. list-table::
   :header-rows: 1
   :widths: 40 26 34

   * - Tried
     - Step (ps)
     - Why it was not kept
   * - line before the mid loads (reference)
     - tt −0.33, ss 1.41, ff −1.25
     - duty moved with the tap
   * - early input on the supply-side pin
     - tt −0.97, ss 0.66, ff −1.73
     - the early leg became faster
   * - switch drivers skewed to break before make
     - tt 0.58, ss 3.43, ff −0.45
     - slower at ss, still ahead at ff
   * - early drive from a third tree (314 devices), and half-size dummies on mix
     - tt 1.66 and 1.59, ss 5.32 and 3.83
     - mix floats before the early edge
   * - every switch off at tap c − 1
     - tt 1.69, ss 1.18
     - settling error 18 ps at ss
   * - Cmix 8 fF
     - tt 1.66, ss 5.02, ff −0.08
     - the swing no longer finishes
   * - six-, nine- and twelve-fin tap mirrors (full testbench)
     - worst tt −1.37, −0.90, −1.23
     - still back at tt and ff, twelve fins adopted
   * - plain inverters in the chain (250 devices), NMOS mirrors only (267)
     - tt −1.81 and −1.34, ss −0.83 and −0.04
     - back at every corner, range 76 and 103 ps at ff
   * - shared cascodes between the leg switches and mix
     - tt 0.28, ss 1.30, ff −0.33
     - falling step 9.4 ps and duty 35 % at ss
   * - the NMOS cascode alone, the PMOS cascode alone
     - ss 3.45 and 2.70
     - misses at ss
   * - a leaner line (198 devices), b on the output-side pin
     - 6 to 13 ps at tt, 2.68 ps at ff
     - the blend covered too little of a tap
   * - legs split by tap parity (324 devices)
     - 1.87 ps at ss settled
     - the role change still moves the opposite switch

Duty attempts
-------------

The aim is a duty change below 1 % over every code at ss, with the range, the steps and the 284
devices kept. The attempts below ran the continuous-strobe deck of the section above at ss on
codes 0 and 511 and seven or eight codes in taps 1, 3 and 4, and the first one also ran the unit
testbench. The present line gives 4.2 points in that deck.

.. list-table::
   :header-rows: 1
   :widths: 38 28 34

   * - Tried
     - Duty change at ss
     - Why it was not kept
   * - four-fin drivers for c0b to c2b (284 devices)
     - 3.0 points, unit testbench 1.67 % (taps) and 2.89 % (44 codes), and the tree's spread
       over five taps of 2.9 ps falls to 0.6 ps on the two-blend line
     - in the unit testbench the step from 255 to 256 goes back (−0.16 ps) at ss and the falling
       boundary step grows to 3.9 ps
   * - two PMOS blends, one for each edge of in, with a discharge switch on each mix, inverter
       drives and the late leg as two series switches (278 devices)
     - 3.1 points
     - the series switches leave the late rail at 0.61 V at f = 63 with Cmix 8 fF, so edges are
       lost, and with 4 fF the rising boundary step is 3.8 ps
   * - two PMOS blends with the leg drives of the present line, dumps on the first gate stage
       (284 devices)
     - 1.7 points
     - the rails float while the legs close, and the rising delay falls by 0.44 ps from f = 0 to 8
   * - the same with a dump inverter for each leg (292 devices)
     - 1.4 points, and 0.57 and 0.45 points at tt and ff, where the present line gives 1.3 and
       0.7
     - the fine range is 17.6 ps of a 22.8 ps tap, so the boundary steps are 5.3 ps rising and
       5.8 ps falling, and the line holds 8 devices too many

Two blends of the same kind cut the bow inside tap 3 from 2.1 to 1.0 points, because both edges
of out then come from the same circuit. What they still need is a fine range of one tap. Their
late drive is about 2.5 ps faster than the early one, and at low f mix crosses close to the late
join. A larger Cmix does not cure that, because above 8 fF the PMOS switches cannot finish the
swing inside half a period at ss.

Strobe and delay benches
~~~~~~~~~~~~~~~~~~~~~~~~

The third attempt at the strobe's duty rows at ss keeps the present line, because no variant above
kept both the steps and the device count. From the worktree root,
``signoff sim signoff/tisdq.toml strobe --corner ss`` (schematic) gives sch_duty_min_pct 47.45 %
in the first data period at 60 % input and dly 511, and sch_duty_max_pct 52.05 % in the last data
period at 45 % input and dly 511, in 790 CPU s. Its calibration puts the CK duty 4.3 and 3.5
points higher at dly 0 than at dly 256 (40 and 55 % input), and 0.25 and 0.89 points higher at dly
511 (45 and 60 %). The continuous-strobe deck gives the line's own share of that, 3.0 points
between codes 0 and 256, against 0.6 points for the two-blend line with dump inverters.

``signoff sim signoff/tisdq.toml delay --corner ss`` (schematic) gave the present line's figures
below over all 512 codes, each read settled after a change made with the strobe stopped, with one
lead slot a dly deck and the step and monotonicity taken over the rising edges alone (Delay bench
note, Results, for the present bench).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure at ss
     - Value
   * - sch_dly_range_ps
     - 181.6
   * - sch_dly_step_max_ps, sch_dly_step_min_ps
     - 4.65, −0.23
   * - sch_dly_nonmonotonic
     - 12
   * - sch_dly_duty_change_pct, every code
     - 5.12
   * - sch_dly_taps_duty_change_pct, tap codes
     - 2.63
   * - sch_dly_settle_ps, sch_dly_first_edge_error_ps
     - 1.03, 2.64
   * - cpu_dly_s, cpu_s
     - 1196, 1539

Known gaps
----------

dly_monotonic misses at tt and ff, with seven steps back at the tap boundaries (down to −1.23 ps
at tt and −1.57 ps at ff). The other steps meet both rows with room. The falling edge steps 2.9 to
3.2 ps at the boundaries at ss.

The delay bench judges dly_step and dly_monotonic on the worse of the two edges, because the falling
edge of out becomes the CKB rise that samples the odd bit. In the clean-clone CI run of commit
8f78dd6 (schematic) the falling edge steps back 5, 2 and 7 times at tt, ss and ff against 3, 2 and
3 for the rising edge, and at ff it steps back at every tap boundary, by up to 1.53 ps. Its largest
step at ss is 3.53 ps, from code 127 to 128, against 3.52 ps rising from code 255 to 256.

The duty of out depends on the code by 2.78 % at ss in the unit testbench, against the aim of 1 %.
Most of it is the blend bow, and the rest the trees. A blend for each edge with drives that close
both legs a tap apart, four-fin select drivers and a device budget above 284 is the most promising
direction. At ss the line also takes about 6 to 8 % off the duty of in, and at ff it adds about
2 %, which the duty loop corrects.
