dly, the strobe delay line
==========================

dly delays the corrected strobe by a 9-bit code, 64c + f, where c = c2c1c0 picks a coarse tap
and f = f5..f0 blends that tap with the next one. The strobe runs down eight current-starved
inverter pairs, with taps t0 to t8 about 17 ps apart at tt. Two pass-gate trees pick tap c and tap
c + 1, and a blend stage weights them 64 − f and f + 1 with a current DAC, so the fine range is
one tap at every corner and the delay rises with the code.

Operation
---------

The input inverter drives t0, and each section after it holds two identical starved inverters,
so every edge sees one falling and one rising transition a tap. Every tap drives one 3-fin tap
buffer, and the mid node of every section drives a copy of that buffer with a floating output.
Both transitions of a section therefore see the same load, and the duty of in is kept along the
chain. One starved stage after t8 gives t8 the gate load of the other taps.

The early tree passes tap c and the late tree tap c + 1, both under c0, c1 and c2 directly. A
dummy pass-gate pair gives the end buffers (u0 and u8) the load of the others. After a buffer,
tap c becomes a and tap c + 1 becomes b.

The blend node mix is pulled by two legs. Each leg has one NMOS and one PMOS switch between mix
and its own pair of rails, and the DAC cells sit on these rails with their gates on nbias and
pbias. Bit k steers cell k to the late rails when it is high and to the early rails when it is
low. One unit cell always feeds each pair, so the legs carry 64 − f and f + 1 units of 2.5 µA
(162.5 µA in all). The step is one 65th of a tap, and the step from (c, 63) to (c + 1, 0) is two
65ths. The late leg pulls down only while a and b are both high and pulls up only while both are
low, so it never fights the early leg and the crossing of mix moves in proportion to the late
weight. Each rail has a dump switch to the far supply, driven one inverter after its leg drive,
which keeps every cell conducting between edges. Cmix keeps the blend edge slower than a tap, and
two inverters restore the edge for dist.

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

All devices have l = 20 nm, and dly holds 284 BSIM-CMG devices.

.. list-table::
   :header-rows: 1
   :widths: 28 16 56

   * - Device
     - Fins
     - Reason
   * - input inverter
     - 2
     - drives t0 with the load of a tap node
   * - tap mirrors (Nsrc, Npsrc)
     - 12
     - a short tap (17 ps at tt), because the boundary step grows with the tap delay
   * - tap switches (Nsw, Npsw)
     - 2
     - small gate load on the previous node
   * - tap buffers and mid loads
     - 3
     - drive the trees, and the mid copy matches that load
   * - pass gates
     - 2
     - three in series a tree, still a full swing at 6 GHz
   * - DAC cell k (mirror)
     - 2^(k−1), k ≥ 1
     - 2^k units of 2.5 µA, bit 0 and the unit cells from a half-unit bias
   * - DAC steering
     - twice the cell
     - small drop, so the cells stay saturated while mix crosses
   * - NMOS and PMOS leg switches
     - 48 and 32
     - about 40 mV at 162.5 µA; the PMOS is smaller so the rising swing completes at f = 63
   * - NMOS and PMOS dump switches
     - 16 and 24
     - carry the full rail current about a threshold from the far supply
   * - Cmix
     - 4 fF
     - the late leg joins before mix crosses at every code
   * - output inverters
     - 2, then 6
     - drive the dist input inverter (4 NMOS and 6 PMOS fins)

Every local net carries 0.15 fF times cspread and the wire factor, including the DAC rails, the
source nodes of the starved stages and the stack nodes of the leg gates.

Testbench
---------

benches/unit/dly_tb.sp measures 44 codes in one transient, each settled. The strobe comes in bursts
of two periods (15 ps edges through two kit inverters) and stays low between bursts. Each code is
changed 200 ps before its burst, after every edge of the previous burst has left out, as the logic
writes dly with the gate closed. A code is measured on the second rising edge of its burst, and
its settling error is the first edge's delay less the second's. The load is the two input stages
of dist. The codes are 0, 1, 510 and 511, the codes (c, 62), (c, 63), (c + 1, 0) and (c + 1, 1) at
every tap boundary, and f = 2, 3, 4, 7, 8, 15, 16, 31, 32, 33, 47 and 48 in tap 3. The duty change
is taken at codes 64c and 511.

The deck exits with an error when the transient stops early, when an edge is missing, or when the
last out edge of a burst comes after the next code change. Run it with::

   tools/spice-run CORNER benches/unit/dly_tb.sp RUNDIR

Figures
-------

Schematic, wire factor 1, one run at each corner with the command above. The rising edge carries
the rows (range at least 90 ps, steps at most 2 ps, no step that fails to increase). The falling
edge samples the odd bits and is shown beside it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - delay at code 0 (ps)
     - 89.7
     - 121.5
     - 66.8
   * - tap delay, (7, 0) less (0, 0) over 7 (ps)
     - 17.3
     - 23.0
     - 13.7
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
   * - steps at the seven tap boundaries (ps)
     - −1.23 to −0.95
     - 0.52 to 1.15
     - −1.57 to −1.50
   * - other steps (ps)
     - 0.13 to 0.54
     - 0.11 to 0.55
     - 0.14 to 0.40
   * - falling edge, boundary steps (ps)
     - −0.36 to −0.14
     - 2.87 to 3.16
     - −0.78 to −0.71
   * - falling edge, other steps (ps)
     - 0.17 to 0.64
     - 0.23 to 0.69
     - 0.12 to 0.49
   * - duty of out less duty of in at the tap codes (%)
     - −0.71 to +0.10
     - −7.72 to −5.70
     - +1.86 to +2.53
   * - dly_duty_change_pct over the nine tap codes
     - 0.80
     - 2.03
     - 0.67
   * - dly_settle_max_ps
     - 0.99
     - 1.77
     - 0.50
   * - CPU time of the deck (s)
     - 152
     - 146
     - 158

Inside tap 3 the duty of out spans 49.8 to 50.8 % at tt, 42.3 to 45.1 % at ss and 52.3 to 52.9 %
at ff, because the two legs do not blend the rising and falling edges alike. At ss most of the
change over the tap codes comes from code 511, whose falling edge carries the 3 ps falling
boundary error.

Crossed corners
~~~~~~~~~~~~~~~

The same deck ran once at each crossing with ``tools/crossed-run RUNDIR dly_tb`` (schematic).

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 18 16 16

   * - Crossing
     - Range (ps)
     - Largest step (ps)
     - Steps back (smallest, ps)
     - Duty change (%)
     - Settling (ps)
   * - ss_cold
     - 160.9
     - 0.72
     - 7 (−0.51)
     - 2.60
     - 2.88
   * - ff_hot
     - 133.0
     - 0.46
     - 7 (−1.47)
     - 0.28
     - 0.43
   * - tt_rc_low
     - 128.6
     - 0.44
     - 7 (−1.83)
     - 0.29
     - 0.37
   * - tt_rc_high
     - 151.1
     - 0.64
     - 0
     - 1.87
     - 3.56
   * - ss_rc
     - 160.3
     - 0.58
     - 7 (−1.53)
     - 0.92
     - 0.54
   * - ff_rc
     - 139.0
     - 1.39
     - 0
     - 1.08
     - 5.85

The boundary error follows the passives more than the devices. With rspread and cspread at 1.2
(smaller DAC current, larger Cmix) no step goes back at tt or ff, and with 0.8 seven go back even
at ss.

Design failures
---------------

* Selected taps were slower than the rest when the pass gates hung directly on the chain (30 ps
  against 18 ps). Every tap now drives one buffer, and the end buffers get a dummy pass-gate pair.
* The blend node could not swing with the DAC cells on mix and 20 fF added. The capacitor was cut,
  because the DAC drains alone were about 29 fF.
* DAC gates bounced by ±0.1 V with mix when the cells were switched at their gates. The cell
  gates now sit on nbias and pbias, and bit k steers the cell current instead.
* The blend bowed and fell short of a tap while the leg switches sat between the cells and the
  supplies. The cells now sit at the rails with their steering devices as cascodes.
* The falling edge fell 2 ps short of a tap with 48-fin PMOS switches, because the rising swing
  of mix was short at f = 63. The PMOS switches are 32 fins.
* The first fine step went back at ss while the late rails carried nothing at f = 0. A unit cell
  feeds the late rails at every code.
* The binary carries stepped back at ff while a rail whose switch was open had no current path.
  The dump switches keep every cell conducting.
* The duty moved with the tap because only the tap nodes carried a buffer. The line without mid
  loads gives 5.31 % at ss over the nine tap codes in this testbench (run on a copy of that
  line, schematic, 2.11 ps largest step). The mid loads bring it to 2.03 %. The line lost its
  lead section and the last dummy section became one stage, so the count rose from 280 to 284
  devices rather than 296.

Tap boundary attempts
---------------------

The step from (c, 63) to (c + 1, 0) goes back at tt and ff. At (c, 63) the edge of tap c + 1 runs
through the late leg, and at (c + 1, 0) through the early leg, and the two legs do not treat it
alike. The early leg turns its opposite switch off at its own edge, while the late leg did so a tap
earlier. Its sign changes with the corner and the passives spread, so no fixed size can balance it, and
it grows with the tap delay. Unless stated otherwise the attempts below were made with the unit testbench cut to codes
190 to 193 and 254 to 257 and run with ``tools/spice-run CORNER`` (schematic, decks not kept).
The first group was made on the line before the mid loads (tap about 20 ps at tt), the second on
the line with them, and the last three rows are earlier lines measured with their own benches. The figure is the step from 255 to 256, whose nominal value is two 65ths of a
tap (about 0.5 ps).

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Tried
     - Step 255 to 256 (ps)
     - Why it was not kept
   * - line before the mid loads
     - tt −0.33, ss 1.41, ff −1.25
     - reference
   * - early input on the supply-side pin, as b uses it
     - tt −0.97, ss 0.66, ff −1.73
     - the early leg became faster still
   * - switch drivers skewed to break before make (8 and 3 fins)
     - tt 0.58, ss 3.43, ff −0.45
     - the early leg slowed at ss and still led at ff
   * - early drive on tap c − 1 and tap c from a third tree (314 devices)
     - tt 1.66, ss 5.32
     - mix now floats before the early edge, and the late switch still turns off at it
   * - the same with half-size antiphase dummies on mix
     - tt 1.59, ss 3.83
     - the dummies lag the switches by an inverter
   * - the supply-side pin line with those dummies
     - tt −0.30, ss 1.04
     - little change
   * - every switch off at tap c − 1
     - tt 1.69, ss 1.18
     - the late window became too short to finish the swing (settling error 18 ps at ss)
   * - Cmix 8 fF
     - tt 1.66, ss 5.02, ff −0.08
     - the swing no longer finishes inside the late window
   * - six-fin tap mirrors with the mid loads (full testbench, worst boundary)
     - tt −1.37, ss 3.42, ff −2.81
     - the taps grew to 25 ps at tt
   * - nine-fin tap mirrors
     - tt −0.90, ss 1.54, ff −1.55
     - still back at tt and ff, and less room at ss than twelve fins
   * - plain inverters in the chain (250 devices)
     - tt −1.81, ss −0.83, ff −2.04
     - back at every corner, and the range fell to 76 ps at ff
   * - NMOS mirrors of nine fins only (267 devices)
     - tt −1.34, ss −0.04, ff −1.76
     - back at every corner, range 103 ps at ff
   * - twelve-fin tap mirrors (adopted, full testbench, worst boundary)
     - tt −1.23, ss 1.15, ff −1.57
     - meets dly_step, still back at tt and ff
   * - shared cascodes between the leg switches and mix (gates on vdd and ground)
     - tt 0.28, ss 1.30, ff −0.33
     - the falling boundary step grew to 4.3 ps at tt and 9.4 ps at ss, and the duty of out fell
       to 35 % at ss, because the PMOS stack lacks headroom
   * - the NMOS cascode alone
     - tt 0.41, ss 3.45, ff −0.67
     - misses at ss
   * - the PMOS cascode alone
     - tt −1.11, ss 2.70, ff −1.94
     - misses at every corner
   * - a leaner line (198 devices)
     - 6 to 13 ps at every boundary at tt
     - the blend covered 8 to 13 ps of an 18 ps tap
   * - b on the gate pin next to the output
     - 2.68 ps at ff
     - the late leg became faster
   * - legs split by tap parity (324 devices)
     - 1.87 ps at ss settled, 6.5 to 7.8 ps at one period a code
     - the role change still moves the opposite switch, and its trees differed

Known gaps
----------

dly_monotonic misses at tt and ff, with seven steps back at the tap boundaries (down to −1.23 ps
at tt and −1.57 ps at ff). The other steps meet both rows with room, and every step is within
2 ps in size. Shielding mix from the switch gates is the most promising direction, because the
shared cascodes brought the rising boundary steps to −0.33 to 1.57 ps at the three corners. A
cascoded blend needs more PMOS headroom before it can keep the falling edge and the duty.

At ss the line takes about 6 to 8 % off the duty of in, and at ff it adds about 2 %, at every
code. The duty loop corrects this offset, and the change over the codes is what the strobe split
sees. The falling edge steps 2.9 to 3.2 ps at the boundaries at ss, which moves the duty at
(c, 63) by about 1.3 % against (c + 1, 0).

dly holds 284 devices against about 150 planned. Starving only the NMOS side of the chain saves
17 devices but steps back at every corner (table above). Driving the dump switches from the first
stage of the leg gates would save 8 devices and has not been tried.
