dly, the strobe delay line
==========================

dly delays the corrected strobe by a 9-bit code, 64c + f, where c = c2c1c0 picks a coarse tap
and f = f5..f0 blends that tap with the next one. The strobe runs down a chain of current-starved
inverter pairs. Each pair is one tap, about 20 ps at tt. Two pass-gate trees pick tap c and tap
c+1, and a blend stage weights them 64 − f and f + 1 with a current DAC. The fine range is
therefore one tap at every corner, whatever the tap delay is, and code 64c + f rises with no
repeats.

Operation
---------

The input inverter drives a lead section and nine tap sections (t0 to t8). A tenth section loads t8
so that it sees the same load as the other taps. Each section holds two identical starved
inverters, so a rising edge is delayed by one falling and one rising transition, exactly as a
falling edge is. The chain therefore keeps the duty of in at every tap.

Every tap drives one small buffer, and only the buffers see the pass gates. Without them, the two
selected taps carried the mux trees and their spacing grew from 18 ps to 30 ps (see below). The
early tree passes tap c and the late tree passes tap c+1, both under c0, c1 and c2 directly, and
a dummy pass-gate pair gives the end buffers (u0 and u8) the same load as the others.

The blend node mix is pulled by two legs, early (a, from tap c) and late (b, from tap c+1). Each
leg has one NMOS and one PMOS switch between mix and its own pair of rails (rna and rpa, rnb and
rpb). The DAC cells sit on these rails with their gates tied to nbias and pbias. Bit k of f steers
cell k to the late rails when it is high and to the early rails when it is low. One unit cell
always feeds the early rails and one the late rails, so the legs carry 64 − f and f + 1 units of
2.5 µA (162.5 µA in all). The step is one 65th of a tap, and the step from (c, 63) to (c + 1, 0)
is two 65ths, because the unit on tap c moves to tap c + 2. The late leg
pulls down only while a and b are both high and pulls up only while both are low (an AND and an OR
gate drive its switches). It therefore never fights the early leg in the gap between a and b, and
the crossing time of mix moves in proportion to the late weight. The early switches are driven through
the same gates with one input tied off, so both legs see the same gate delay.

The blend is linear only if the late leg joins before mix crosses vdd/2 at every code. The mix
node is therefore slower than the tap spacing (about 30 ps from a to the crossing at tt, against
a 20 ps tap). Two inverters restore the edge and drive dist.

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
     - coarse code c (c2 is the MSB), full-swing DC levels
   * - f0 to f5
     - in
     - fine code f (f5 is the MSB), full-swing DC levels
   * - nbias
     - in
     - shared NMOS bias rail (5 µA a fin)
   * - pbias
     - in
     - shared PMOS bias rail (5 µA a fin)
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
   :widths: 28 16 56

   * - Device
     - Fins
     - Reason
   * - tap mirrors (Nsrc, Npsrc)
     - 6
     - about 10 ps a stage and 20 ps a tap at tt
   * - tap switches (Nsw, Npsw)
     - 2
     - small enough that the mirror sets the edge
   * - tap buffers (dly_buf)
     - 3
     - drive two pass gates and the tree behind the selected one
   * - pass gates (dly_mux)
     - 2
     - three in series per tree, so the tree output still swings fully at 6 GHz
   * - DAC cell k (mirror)
     - 2^(k−1), k ≥ 1
     - 5 µA a fin from nbias or pbias, 2^k units of 2.5 µA
   * - bit 0 and the two unit cells
     - 1
     - fed from a local half-unit bias (one 5 µA mirror fin into a two-fin diode)
   * - DAC steering
     - twice the cell
     - small drop, so the cells stay saturated while mix crosses
   * - NMOS leg switches (Nsa, Nsb)
     - 48
     - about 40 mV at the full 162.5 µA
   * - PMOS leg switches (Npsa, Npsb)
     - 32
     - smaller drain load, so the rising swing of mix is complete enough at f = 63
   * - Cmix
     - 4 fF
     - slows mix so the late leg joins before the crossing
   * - output inverters
     - 2, then 6
     - drive the dist input (8 fins each side)

Testbench
---------

benches/unit/dly_tb.sp steps the code inside one transient. Each code pin is driven by a kit
inverter from a PWL source with 20 ps edges, and the code changes a quarter period after a rising
input edge. Each code is held for four periods. The delay is taken from the second rising input
edge after the change to the out edge that this input edge produced, so no measured edge is in
flight while the code changes. The input comes through two kit inverters from a pulse source with
15 ps edges, and out drives an 8-fin inverter with the 4 fF distribution wire. The block has its
own supply source (Vdly) for the power figure.

The sequence is (c, 0) and (c, 63) for c = 0 to 6 followed by all 64 codes of tap 7, 78 codes in
all. It covers the eight taps, all seven boundaries from (c, 63) to (c + 1, 0), and one full blend
that includes the ninth tap. Run it at one corner with::

   tools/spice-run tt benches/unit/dly_tb.sp work/dly/tt

The deck prints its figures as ``name = value`` lines, followed by the delay, falling-edge delay,
settling error and output duty of every window.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - dly_range_ps
     - rising-edge delay at code 511 minus code 0
   * - dly_step_max_ps, dly_step_min_ps
     - largest and smallest step between adjacent codes in the sequence (rising edge)
   * - dly_nonmonotonic
     - adjacent codes whose rising-edge delay does not increase
   * - dly_fall_*
     - the same for the falling edge
   * - dly_boundary<c>_ps
     - step from (c, 63) to (c + 1, 0)
   * - dly_tap<c>_ps
     - delay of (c + 1, 0) minus (c, 0)
   * - dly_settle_max_ps
     - largest change between the first and second edge after a code change
   * - dly_duty_*
     - duty of in and of out, and their difference over all windows
   * - dly_power_uw
     - average power from Vdly at code 0

Results
-------

The figures below come from benches/unit/dly_tb.sp run once at each locked corner through
tools/spice-run (schematic, wire factor 1). The rising edge carries the binding rows (range at
least 90 ps, steps at most 2 ps, no step that fails to increase). The falling edge is reported
beside it because the falling strobe samples the odd bits.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - delay at code 0 (ps)
     - 96.7
     - 125.5
     - 79.1
   * - range, rising edge (ps)
     - 155.8
     - 176.5
     - 153.8
   * - largest step, rising edge (ps)
     - 0.92
     - 1.41
     - 1.66
   * - smallest step, rising edge (ps)
     - 0.10
     - 0.05
     - 0.05
   * - steps that do not increase, rising edge
     - 0
     - 0
     - 0
   * - boundary steps, rising edge (ps)
     - 0.66 to 0.92
     - 0.82 to 1.41
     - 0.90 to 1.66
   * - steps inside the tap 7 blend, rising edge (ps)
     - 0.10 to 0.53
     - 0.05 to 0.75
     - 0.05 to 0.69
   * - tap delay (ps)
     - 19.4 to 19.8
     - 21.9 to 22.4
     - 18.7 to 19.8
   * - range, falling edge (ps)
     - 157.5
     - 185.4
     - 152.5
   * - largest step, falling edge (ps)
     - 0.57
     - 2.05
     - 0.81
   * - smallest step, falling edge (ps)
     - −0.07
     - 0.14
     - −1.21
   * - steps that do not increase, falling edge
     - 1
     - 0
     - 7
   * - duty of in (%)
     - 50.31
     - 50.31
     - 50.33
   * - duty of out over the sequence (%)
     - 49.30 to 50.63
     - 45.96 to 52.01
     - 48.25 to 51.26
   * - largest settling error (ps)
     - 0.06
     - 0.23
     - 0.03
   * - power from vdd at code 0 (µW)
     - 165
     - 149
     - 194
   * - CPU time of the deck (s)
     - 332
     - 335
     - 306

At tt the block draws 236 µA on average from vdd at code 0, including 10 µA of static current in
the half-unit bias. The tap delay hardly moves between corners, because the 20 µA reference is
fixed and the chain load is mostly device capacitance, so the range stays between 154 ps and
177 ps.

The next stage sees a full-swing CMOS edge (0 to vdd) with the same polarity as in. The bias
rails carry the gates of the tap mirrors (120 fins each) and of the DAC cells (31 fins each), and
the half-unit bias draws one 5 µA mirror fin from each rail.

Design failures
---------------

Selected taps were slower than the rest. In the first cut, the pass gates hung directly on the
chain, so the two selected taps also drove the mux trees, and the spacing between them was 30 ps
against 18 ps elsewhere. Every tap now drives one buffer, and the end buffers get a dummy
pass-gate pair.

The blend node could not swing. With the DAC cells on mix and 20 fF added, the node moved only
between 0.03 V and 0.24 V at 6 GHz. The added capacitor was cut, because the DAC drains alone
were about 29 fF.

DAC gates bounced with mix. The first DAC switched each cell gate between the bias rail and ground
through one-fin pass devices. Cgd coupling from mix moved the gates by ±0.1 V, and the rising edge
at f = 63 did not reach vdd. The cell gates now sit on nbias and pbias, and bit k steers the cell
current instead.

The blend bowed and fell short of one tap. With the switches between the cells and the supplies,
the voltage drop across each leg switch set the cell current (the cells run near threshold), so
the middle code landed at a third of the tap instead of half. A stacked a-and-b switch in the late
leg made it worse, and at 320 µA the cells left saturation once mix passed 0.45 V. The cells now
sit at the rails with steering devices as cascodes, the late leg has a single switch driven by
AND and OR gates, the legs carry about 160 µA, and the switches are 48 fins.

The falling edge fell 2 ps short of a tap. With 48-fin PMOS switches, the rising swing of mix at
f = 63 reached only about 0.60 V before the next edge (0.67 V at f = 0), so the falling edge that
followed started low and crossed early. The falling boundary steps were 2.1 to 2.5 ps at tt and
3.4 to 4.0 ps at ss, while the rising ones stayed below 1.3 ps. Two tries did not help. Feeding a
into the gates on the pin that b uses moved only the rising edge (seven boundaries at tt went
backwards by up to 0.4 ps), and swing finishers on mix, gated by a, added so much drain load that
both edges lost more. The PMOS switches are now 32 fins.

The first fine step went backwards at ss. At f = 0 the late rails carried no current and floated
wherever the switch gates kicked them, and the step from f = 0 to f = 1 in tap 7 was −0.19 ps at
ss. A second unit cell now feeds the late rails at every code, so the weights are 64 − f and
f + 1.

The first testbench read edges in flight. With three periods a code it measured out edges whose
input edges left before the code change. Each code is now held for four periods, and the out edge
is found from the measured input edge plus the previous delay.

Known gaps
----------

The falling-edge boundary steps move with the corner, from about −1.2 ps at ff through 0.2 ps at
tt to 2.05 ps at ss. They depend on how far the rising swing of mix gets at f = 63 before the next
edge, and the PMOS switch size trades ss against ff. A blend node that completes its swing within
the half period at every corner, without more load on mix, is still needed.

The output duty is not yet held to a few tenths of a percent. At ss it rises by about 0.6 % a tap
along the chain (46.0 % at c = 0, 50.2 % at c = 7), and it spans 1.3 % at tt and 3.0 % at ff. The
cause inside the chain has not been found.

Only the blend of tap 7 is simulated in full. The deck takes about 330 CPU s a corner, well above
the 60 s the delay bench has for dly and dsk together, so a shorter sequence is needed there.
