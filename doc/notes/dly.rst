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

Each rail also has a dump switch to the far supply (vdd for the NMOS rails, ground for the PMOS
rails), driven by an inverter from its leg drive. While a leg switch is open its cells keep
conducting through the dump, so the rail stays about a threshold from the far supply, and when the
leg switch closes the cells are already saturated and steer their full current into mix. The dump
opens one inverter delay after the leg switch closes, so the rail does not float as the edge
starts. The cells therefore draw 162.5 µA from each supply at all times.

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
   * - NMOS dump switches (Ndna, Ndnb)
     - 16
     - carry 162.5 µA with the gate at vdd and the rail about 0.35 V below it
   * - PMOS dump switches (Ndpa, Ndpb)
     - 24
     - the same for the PMOS rails, whose source sits nearer ground
   * - dump drives
     - 2
     - one inverter after each leg drive, so the dump opens after the leg switch closes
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

The delay bench (benches/delay.sh, see delay_bench.rst) sweeps every code at one period a code
with the dump switches in place. The figures below come from
``signoff sim signoff/tisdq.toml delay --corner CORNER`` with the bench as committed, run once at
each corner (schematic, wire factor 1). They are rising-edge figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - sch_dly_range_ps (at least 90)
     - 155.1
     - 176.3
     - 153.8
   * - sch_dly_step_max_ps (at most 2)
     - 4.93
     - 13.96
     - 0.96
   * - sch_dly_nonmonotonic (0)
     - 6
     - 16
     - 0
   * - delay at code 0 (ps)
     - 110.2
     - 137.9
     - 93.0
   * - sch_dly_taps_duty_change_pct
     - 0.99
     - 5.23 (second run)
     - 2.04
   * - CPU time of the dly decks (s)
     - 1,177
     - 1,043
     - 1,038

dly meets all three rows at ff, where the dump switches removed the steps back at the binary
carries and the tap boundaries settle within a period. At tt and ss every step that goes back,
and the largest step, lies at a tap boundary or, at ss, at a carry into bit 5 (0.15 to 0.52 ps
back). At a boundary the code after it reads low and the next one high. At tt, 255 to 256 falls
3.17 ps and 256 to 257 rises 4.93 ps, against a settled step of 0.7 ps from the five-period deck,
and at ss the dips reach 11.5 ps. When every DAC cell and both trees switch, the line has not
settled one period later. The change falls midway between two rising edges, so it lands on the
falling edge of the code before, which leaves the blend node short. A run at tt that moved the
change to just before the rising edge (bench commit "dly codes change between the falling edge
of one code and the rising edge of the next", same command) did worse, with 31 steps back and a
largest step of 10.6 ps at the boundaries and at the carries into bits 5 and 6, because the cells
and rails then had even less time. Away from the tap boundaries and those carries no step goes
back and none exceeds 1.2 ps.

Unit testbench figures before the dump switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from benches/unit/dly_tb.sp run once at each locked corner through
tools/spice-run (schematic, wire factor 1), before the dump switches were added. The unit bench
has not been run since. The rising edge carries the binding rows (range at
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

The binary carries stepped back at ff. At codes 3 to 4, 7 to 8 and 15 to 16 the delay fell by
0.04 to 0.12 ps in the delay bench. Between edges a rail whose leg switch was open had no current
path, so its cells pulled it to 28 to 35 mV and left saturation, and the leg switch gates kicked
mix up to 0.78 V. When the switch closed, the first current out of each rail depended on which
cells had just moved there. The dump switches keep every cell conducting. A sparse sweep deck run
with ``tools/spice-run ff`` (14 codes from 2 to 256, three periods each, schematic, the deck not
kept in the project) then gave steps of 0.19, 0.19, 0.16 and 0.25 ps at those carries and at 31
to 32. The delay bench figures below cover every code.

Entering b on the gate pin next to the output, as a uses it, did not close the tap boundaries.
With the dump switches in place, a sparse sweep at ff of the same kind gave 2.68 and 2.26 ps for
the steps from (0, 63) to (1, 0) and from (3, 63) to (4, 0), against 1.32 and 0.91 ps without the
swap, so the late leg had become faster still, and b went back to the far pin.

A leaner line was tried and not adopted. Its figures come from sparse sweep decks at tt
(``tools/spice-run tt``, schematic, decks not kept). It had 198 devices: no lead section, sections of two
stages sharing one pair of mirrors, trees that hold even and odd taps apart (so tap c + 1 keeps
its path across a tap boundary), and two starved legs biased from the DAC through diodes, with a
swap of the DAC rails on c0. At tt the blend covered only 8 to 13 ps of an 18 ps tap and stepped
6 to 13 ps at every tap boundary, the output duty sat at 55 to 61 %, and the fine steps wandered
by up to 1 ps after each boundary. The three-device stacks in the legs left mix short of the rails
(0.02 to 0.53 V with a 6 fF blend capacitor), the diode nodes of the one-unit leg moved by 10 % at
every edge and took over 50 ps to recover, and the selected tap buffers loaded the chain
differently from the others.

The first testbench read edges in flight. With three periods a code it measured out edges whose
input edges left before the code change. Each code is now held for four periods, and the out edge
is found from the measured input edge plus the previous delay.

A line split by tap parity was built and not adopted (branch history, commit "dly: split the trees
by tap parity and swap the steering with c0"). Its even tree carried tap c + c0 and its odd tree
tap c + 1 − c0, so tap c + 1 kept its tree across a tap boundary. Each leg took its role (leading
or lagging) from c0 through compound gates, and each DAC cell steered on f_k xor c0, so no cell
moved at a boundary. The rails dumped to the far supply, and half-size dummies on mix cancelled
the switch gate kick. It held 324 devices. The delay bench
(``tools/bench-run CORNER RUN benches/delay.sh --wires 1``, one run at each corner, schematic)
gave the figures below. Its range still met the row, and its figures are rising-edge figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - sch_dly_range_ps (at least 90)
     - 151.2
     - 172.4
     - 149.0
   * - sch_dly_step_max_ps (at most 2)
     - 6.47
     - 7.83
     - 7.49
   * - sch_dly_nonmonotonic (0)
     - 18
     - 24
     - 23
   * - sch_dly_taps_duty_change_pct
     - 1.30
     - 5.52
     - 3.63
   * - CPU time of the dly decks (s)
     - 1,430
     - 1,298
     - 1,567

The dips of 10 to 14 ps at ss were gone, but every tap boundary still stepped 2 to 8 ps, with
the next code back by up to 6.3 ps. Two causes were found. The even tree
reroutes tap c + 1 through other pass gates at those boundaries, and the change met that edge in
the tree. The steering swap is a pass-gate mux whose output dipped for about 10 ps when f and c0
flipped together (g5b fell from 0.65 V to 0.37 V at ss), which took part of bit 5 off the leading
leg. The carries into bits 4 and 5 also stepped back by 0.1 to 0.65 ps at every tap. An even tree
selected by j = (c + c0)/2 keeps the path of tap c + 1, but its decoded selects glitched because
c0, c1 and c2 all flip at (3, 63) to (4, 0).

The attempts that led there were measured with a copy of the delay bench cut down to codes 250 to
262, one period a code (``tools/bench-run``, schematic, the script not kept in the project). The
figure is the step into code 256, at the boundary from (3, 63) to (4, 0), and the step after it.
A settled figure holds each code five periods.

.. list-table::
   :header-rows: 1
   :widths: 36 22 42

   * - Change
     - Step into 256, then out (ps)
     - Cause and outcome
   * - this line, ss
     - −12.41, then 15.45
     - reference
   * - 6-fin code complement inverters, ss
     - −10.27, then 12.41
     - the 1-fin inverters slow the steering but are not the main cause
   * - 10-fin tap mirrors, no Cmix, 3-fin loads on the mid nodes, ss
     - −12.01, then 10.06
     - the taps stayed near 22 ps because the 2-fin switches set a stage
   * - the same with the change placed for a 110 ps and a 140 ps passage, ss
     - −6.27 and −4.21
     - the bench placement explains part of the error
   * - dump switches to the far supply (PMOS for the NMOS rails), ss
     - −9.43, then 12.30
     - steps inside a tap became more even (0.20 to 0.45 ps)
   * - larger tap buffers, leg inputs and leg drives, ss
     - −25.53
     - the chain slowed and the old tap met the change deeper in the tree
   * - parity split, ss
     - 4.70, then 1.07 (settled 5.6)
     - no dip, but the trees were unequal and the gate kick came at different times in the two
       roles
   * - feedthrough dummies, equal trees, resized compound gates, ss, settled
     - 1.87, then 0.02
     - adopted for the delay bench run above
   * - the same, tt and ff (before the last gate resize)
     - tt −3.55, then 7.34, ff 4.27, then 1.12
     - the change met the rerouted edge in the even tree
   * - even tree on j = (c + c0)/2
     - tt 0.92, then 2.05, ss 9.47, then −7.62
     - the decoded selects glitch at the boundary

Loading the mid nodes like the tap nodes brought the duty change between codes 250 and 262 at ss
from 2.14 % to 0.64 % in the same cut-down bench, but it lengthened the taps, and it was dropped
with those attempts. The duty row over all nine tap codes was not measured with it.

Known gaps
----------

dly does not settle within one period after a tap boundary, so the delay bench, which gives each
code one period, sees steps back of up to 3.2 ps and steps up to 4.9 ps there at tt, and up to
11.5 and 14.0 ps at ss. The rails,
the trees and mix all move at once at a boundary. The rows need a line whose boundary changes
settle in well under half a period.

Before the dump switches, the falling-edge boundary steps moved with the corner, from about
−1.2 ps at ff through 0.2 ps at tt to 2.05 ps at ss (unit bench). They depend on how far the rising swing of mix gets at f = 63 before the next
edge, and the PMOS switch size trades ss against ff. A blend node that completes its swing within
the half period at every corner, without more load on mix, is still needed.

The output duty still moves with the code. Over the nine tap codes of the delay bench it moves by
0.99 % at tt and 2.04 % at ff (the falling edge against the rising edge, from −0.43 to +0.55 %
and from +1.02 to +3.07 % of the period). At ss it moves by 5.23 % (from −5.83 to −0.60 %), a
figure from the dly_taps deck of a second ss run of the same command after the bench's stop time
was lengthened. The unit bench, before the dump switches, showed it rising by about
0.6 % a tap along the chain at ss. A likely cause is that every tap node carries a 3-fin tap
buffer while the mid node of each section carries nothing, so the two transitions of a section
see different loads, and their rise and fall rates differ whenever the NMOS and PMOS mirror
currents do. Equal loads on the mid nodes were tried only in the leaner line, and are not yet in
this one.

The step from (3, 63) to (4, 0) stays near 3 ps at ss (2.98 ps in a sparse sweep with the dump
switches, run with ``tools/spice-run ss`` like the one above), and the one from (6, 63) to (7, 0)
near 2.4 ps. At these codes the late leg leads at
f = 63 and the early one at f = 0, and the early leg is the slower by about 2.3 ps at ss. One
likely cause is that the early leg's own PMOS switch opens while its NMOS switch closes, whereas
the late leg's PMOS switch opened at the early edge. This has not been confirmed.

The line holds 280 devices. The plan's lean line (about 150) is still needed to bring the delay
bench under its 1,000 CPU s a corner.

The delay bench places each change 46 ps before a passage of 75 ps from the tap buffers to the
output, but in this line tap c + 1 reaches the output about 110 ps later at ss (cut-down bench
above), and the old tap c a further tap earlier. At the boundaries the change therefore meets edges
that are already inside the trees. A line whose selected tap reaches its output within about
90 ps at ss, or a placement taken from the measured passage, would avoid this.
