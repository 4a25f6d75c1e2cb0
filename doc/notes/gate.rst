gate, the DQS gating
====================

gate passes the strobe from rxdqs to dcc only during a read. It opens in the static preamble, a
trained time after the logic raises en, and shuts itself after the last falling edge of the
toggling postamble, before DQS goes to high impedance and rxdqs has no defined output.

Operation
---------

When en rises, the fine delay raises armed after a time set by the 5-bit code f4 to f0. armed
feeds a latch that is transparent only while dqs is low. The latch output (window) enables a NAND
that gates dqs onto out, so out never starts or ends with a runt pulse. run is a buffered copy of
armed. It rises when the fine delay ends and falls with en, so it stays high while the last edges
of a read are still on their way through dcc, dly and the demux.

A counter of five toggle stages counts the falling edges of out. The window closes at 16 edges
(4 + 8 + 4 for BL16), or at 24 with bl32 high (4 + 16 + 4). The last counted edge is the last
falling edge of the toggling postamble, and the window closes in the 2 T of static low after it.

In a read of seamless bursts the logic holds cont high. cont is read at the 4th falling edge of
the read and at every 8th edge after it (edges 4, 12, 20 and so on), and each high reading
swallows the next carry into the fourth counter stage, which adds 8 edges to the count. A BL16
burst holds one reading and a BL32 burst two, so each burst that the logic marks with cont adds
BL/2 edges. For a read of N bursts, the logic raises cont before the 4th falling edge and drops
it in the last eight strobe periods of burst N − 1, which is one controller period (for BL16 the
whole of burst N − 1). The reading on the last falling edge of burst N − 1 must see cont low and
the one eight edges earlier must see it high. The read then closes after 4 + N·BL/2 + 4 falling
edges, at the end of its own postamble, whatever its length. With cont held high the gate stays
open until en falls, which the strobe bench uses.

While en is low, every stage is cleared. The fine delay is cleared through its own input, the
window latch and the two slow counter stages through en, and the three fast counter stages
through windowb, so they are also held cleared while the window is shut. out and run are then
low, and ngspice finds this state as the operating point at every corner without initial
conditions, which is also the power-up state.

Fine delay
----------

The fine delay is five binary-weighted steps (gate_fine). In each step a PMOS holds node r at
vdd while the input is low. When the input rises, a 10 µA sink mirrored from nbias pulls r down,
and an inverter raises the output when r crosses its threshold. A 1-fin NMOS on the output then
pulls r down the rest of the way, so the next step gets a sharp edge. Each step owns a capacitor.
With its code bit high the capacitor hangs on r through a pass gate and adds its delay. With the
bit low it is parked at vdd and adds nothing. Both settings start and end the ramp with the same
current and the same edges, so the step delays add with almost no interaction. While en is low the
capacitor sits at vdd in either setting, so you can change the code at any time while en is low
without disturbing r.

The current comes from the reference through bias. The reference is a bandgap voltage over an IP
resistor, so the current follows 1/rspread. The capacitors are mixed. 30 % is NMOS gate
capacitance, which in this PDK grows by about 1.55 times from ss to ff, and 70 % is ideal
capacitance, which follows cspread. The pass gate is scaled with the capacitor to keep its RC the
same in every step.

The mix was chosen on a fixed 20 µA reference, where it held the step within 5 % over the three
corners. With the reference following 1/rspread, the ideal part's share of the delay moves with
rspread × cspread (1.44 at ss, 0.64 at ff), and the step spreads from 42 ps at ff to 79 ps at ss.
The limits still hold at the locked corners (see Results). A capacitor of gate capacitance alone
would now track the corners, because its growth from ss to ff nearly cancels the rise of the
current, but the steps have not been re-trimmed for it.

The locked corners pair slow devices with large passives. Where the passives spread the other
way (the crossed corners), the ideal part's delay follows rspread × cspread from 0.64 (ss_rc) to
1.44 (ff_rc), and the gate part follows rspread with the gate capacitance. For every mix of the
two, the step then spreads about 2.25 times between the four extreme corners, while a 5-bit code
with a range of 1333 ps and steps of at most 83.3 ps allows 1.94 times. The fine delay therefore
misses one limit at each of ss_rc and ff_rc (see Results) until its current stops following the
IP resistor or the code gains a bit.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Use
   * - dqs
     - in
     - rxdqs output, full swing, high when DQS_t is above DQS_c
   * - en
     - in
     - full-swing level from the logic, asynchronous to dqs, low clears the gate
   * - cont
     - in
     - full-swing level, read at falling edges 4, 12, 20 and so on, and each high reading adds
       8 falling edges to the count
   * - f0 to f4
     - in
     - full-swing static fine code from en to the opening, f4 is the MSB, code 0 the shortest.
       f4 drives 19 fins of gate.
   * - bl32
     - in
     - full-swing level, high closes after 24 falling edges instead of 16
   * - out
     - out
     - gated strobe, full swing, low while the gate is shut, drives the dcc input
   * - run
     - out
     - full swing, rises when the fine delay ends and falls with en, drives the demux resets
   * - nbias
     - in
     - NMOS bias rail from bias (5 µA a fin)
   * - vdd
     - supply
     - 0.7 V
   * - vss
     - supply
     - ground

The gate holds 175 BSIM-CMG devices, 60 of them in the fine delay.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - Devices
     - Size
     - Reason
   * - step sink
     - 2 fins
     - 10 µA from the 5 µA a fin of the bias diode, which keeps the capacitors small
   * - step capacitors, gate and ideal
     - 7 to 110 fins, 0.95 fF to 16.5 fF
     - about 58 ps a code, trimmed so that every carry step lands near the mean, and enough for
       1333 ps of range at the slowest crossed corner
   * - step pass gates
     - 1 to 16 fins each side
     - the same pass-gate RC in every step
   * - step park, code inverters, sinks and detectors
     - 1 or 2 fins
     - carry only the 10 µA ramp or drive one gate
   * - step precharge
     - 2 fins
     - holds r against the sink and recharges the largest capacitor within 0.5 ns
   * - enable buffers (enb, enr)
     - 2 fins
     - enr starts the fine delay and clears the two slow counter stages
   * - strobe NAND
     - 2 fins up, 4 fins down
     - the two-high pull-down matches the single pull-up, to keep the duty of out
   * - out driver
     - 4 fins
     - drives the 2-fin dcc input inverter and the first counter stage
   * - run driver
     - 4 fins
     - drives the 48 gate fins on run, 18 in each demux (15 PMOS and 3 NMOS fins) and 6 in each
       sampler (2 PMOS and 4 NMOS fins)
   * - window NOR
     - 2 fins
     - drives the strobe NAND, windowb and the latch hold
   * - latches, counter stages and logic
     - 1 fin
     - every node drives one or two gates

Every internal net carries its 0.15 fF wire load, stack nodes included.

Testbenches
-----------

benches/unit/gate_delay_tb.sp places gate_fine alone, driven through a 1-fin and a 2-fin inverter
like the gate's own enable buffer and loaded as armed is in the gate, with bias on the slice's
reference current iref. It runs each of the 32 codes from its own operating point and measures enr to armed.
It then changes the code from 0 to 31 50 ps before en rises and checks that the opening matches
code 31 and that armed stays low.

benches/unit/gate_tb.sp places the whole gate at code 16 and runs three reads with en raised on
the 1333 ps controller grid:

- A, BL16, one burst, which must close after 16 falling edges
- B, BL16, three seamless bursts, with cont raised with en and dropped in the second burst on the
  grid, which must close after 32
- C, BL32, one burst, which must close after 24

dqs comes from a 4-fin inverter with 15 ps edges. After each read it chatters with pulses of
25 ps to 60 ps and then sits high, as rxdqs may when both DQS lines sit at 0 V. en, cont and bl32
come from 1-fin inverters. out is loaded by a 2-fin inverter, as in dcc, and run by the gate fins
of two demuxes and two samplers. The deck first finds the operating point with en low, with no initial conditions,
and checks that every stage is cleared. The gate has its own supply for its power.

Run them with ``tools/spice-run CORNER benches/unit/gate_tb.sp RUNDIR`` and the same for
gate_delay_tb.sp, with a fourth argument of 2 for doubled wire loads. Both print their figures as
``name = value`` and exit with an error when a figure is missing or a read does not close by
count. gate_delay_tb.sp takes about 40 CPU s a corner and gate_tb.sp about 50 CPU s.

Results
-------

All figures come from the schematic (ngspice on the SPICE netlists) with the commands above.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure (gate_delay_tb.sp)
     - tt
     - ss
     - ff
   * - delay at code 0, enr to armed (ps)
     - 141
     - 174
     - 115
   * - range, code 31 less code 0 (ps)
     - 1784
     - 2160
     - 1424
   * - largest step (ps)
     - 60.0
     - 79.2
     - 47.4
   * - smallest step (ps)
     - 54.7
     - 67.0
     - 42.2
   * - code 0 to 31 changed 50 ps before en rises, opening less that of code 31 (ps)
     - −0.01
     - −0.10
     - −0.01

The limits are a range of at least 1333 ps and steps of at most 83.3 ps (T/2) at every corner.
Both hold at the locked corners, with 4 ps to spare on the step at ss and 91 ps on the range at
ff. The steps that differ most from the mean are the carries into f2, f3 and f4, because the
smallest capacitor carries more fixed load than the others.

With a fixed 20 µA reference the same deck gave ranges of 1825 ps (ss) and 1754 ps (ff) and a
largest step of 70.5 ps at ss. With doubled wires it then gave a largest step of 64.0 ps at ss and
64.2 ps at ff. The doubled-wire case has not been run on the reference that follows 1/rspread.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure (gate_tb.sp)
     - tt
     - ss
     - ff
   * - falling edges at out, reads A, B and C
     - 16, 32, 24
     - 16, 32, 24
     - 16, 32, 24
   * - opening before the middle of the static preamble, worst of the three reads (ps)
     - 28.4
     - −225.7
     - 252.1
   * - close after the last postamble falling edge, worst of the three reads (ps)
     - 130
     - 189
     - 92.8
   * - en to run at code 16 (ps)
     - 1089
     - 1332
     - 870
   * - en falling to run falling (ps)
     - 290
     - 481
     - 180
   * - highest out while shut, chatter included (mV)
     - 1.8
     - 1.7
     - 2.0
   * - dqs to out insertion delay, rising (ps)
     - 7.8
     - 10.4
     - 6.0
   * - out high time less dqs high time (ps)
     - 1.2
     - 1.9
     - 0.8
   * - power while running, read B (µW)
     - 9.6
     - 9.2
     - 10.8
   * - power with en low (µW)
     - 1.2
     - 6.4
     - 0.097

A negative opening time means the window opened after the middle of the preamble. The static
preamble gives ±333 ps and the static low after the postamble 333 ps. Code 16 places the opening
inside the preamble at every corner, with 81 ps to spare at ff, because the fine delay now spreads
with the reference current. The lane takes its code from its own gate-only run, so its opening
sits near the middle.

On the fixed reference with doubled wires at ss, reads A, B and C closed after 16, 32 and 24
edges. The window opened 129 ps after the middle of the preamble and closed 272 ps after the last
postamble edge, 61 ps before the end of the static low. That was the smallest margin of those
runs, and it is set by the ripple through the five counter stages. The doubled-wire case has not
been rerun on the present reference.

The table below gives the operating point with en low, which ngspice finds from its own guess (no
.ic, no .nodeset). As for every deck on this PDK, ngspice starts the operating point with gmin
stepping, even for a lone inverter. For the gate the first Newton attempt also reports a singular matrix at an internal node
of one capacitor device, and gmin stepping then converges at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Node (gate_tb.sp, op)
     - tt
     - ss
     - ff
   * - out, run, armed (mV)
     - 0.001
     - 0.046
     - 0.00003
   * - window (mV)
     - 0.0002
     - 0.009
     - 0.000005
   * - q0, q3, q4 (mV)
     - 0.001
     - 0.046
     - 0.00002
   * - supply current (nA)
     - 12
     - 289
     - 1.3

The crossed corners with the passives at the other end were run with gate_delay_tb.sp alone
(``tools/spice-run ss_rc benches/unit/gate_delay_tb.sp RUNDIR`` and the same for ff_rc). Both miss
a limit. At ss_rc the range is 1120 ps against 1333 ps (largest step 44.3 ps), and at ff_rc the
largest step is 90.0 ps against 83.3 ps (range 2670 ps). The code-change check passes at both.
With the fixed reference these corners gave 1373 ps and 75.3 ps.

Not run: gate_tb.sp at the crossed corners and at tt and ff with doubled wires, and reads at any
code other than 16.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The first fine delay of 31 unit cells in binary sections cost 434 of the gate's 550
       devices, and its step was 78.3 ps at ss against 83.3 ps.
     - Every code unit was a cell of gates and resistors, whose delay follows the transistors.
     - Five binary-weighted steps, each a capacitor ramped by a mirrored current, 175 devices in
       all.
   * - A ramp into NMOS gate capacitance took 1.55 times longer at ff than at ss.
     - Gate capacitance per fin is larger in the FF model at −40 °C than in the SS model at 125 °C.
     - Each capacitor is 30 % gate and 70 % ideal capacitance, whose spreads cancel at the locked
       corners.
   * - With a fast path that switched in a 16 times larger mirror for a low bit, a step's delay
       depended on the bit below it by up to 15 ps at ss, and the code-0 delay was 460 ps at ss.
     - The two currents start the ramp at different input levels, so each step felt the edge of
       the step before it, and the fast path sagged through its series switches.
     - The current is the same for both settings, and the code switches the capacitor instead.
   * - With the capacitor's bottom plate grounded for a high bit and following r for a low bit,
       steps 8 and 16 came out 8 % short at ss against ff, and doubled wires made the carry into
       f4 89.2 ps at ss.
     - A 1-fin ground switch in series with the large capacitors, and a fixed wire load on every
       bottom plate that r carried when the bit was low.
     - The ground switch was scaled with its capacitor and the weights were trimmed for doubled
       wires.
   * - In the same version, a code bit rising while en was low pulled r to ground, armed rose and
       stayed high for about 0.5 ns at ss, and at ff with the passives at 1.2 (a crossed corner)
       ngspice found no operating point at code 15.
     - The bottom plate fell from vdd to ground with r held only by the 2-fin precharge.
     - The capacitor hangs from r through a pass gate and is parked at vdd for a low bit, so it
       sits at vdd in both settings while en is low.
   * - The earlier gate found no operating point at ff with en low.
     - MOS capacitors with drain, source and bulk tied, on nodes that were otherwise held only
       through off devices at −40 °C.
     - Every node is driven while en is low, the capacitor nodes through the pass gate or the
       park device.
   * - A continuous read never closed by count, because cont masked the stop.
     - The stop was masked for as long as cont was high, so en falling on its grid closed the read.
     - cont now adds 8 edges at each reading, and the logic drops it before the last burst.
   * - ngspice lost the per-code delays of the delay testbench between runs.
     - Vectors made before a tran belong to another plot and are not found after it.
     - The testbench keeps its loop vectors in the const plot.
   * - Once the reference current followed 1/rspread, the range at ss_rc fell to 1120 ps and the
       largest step at ff_rc rose to 90.0 ps.
     - The ramp current follows the IP resistor and 70 % of each capacitor is ideal, so the step
       follows rspread × cspread, which the crossed corners move the same way.
     - Not mended. No capacitor mix holds both limits over the four extreme corners, so the
       current must stop following the resistor or the code must gain a bit.
   * - gate_tb and the lane's gate-only deck loaded run with 40 fins from the earlier demux.
     - The run fan-out was not counted again when the demux was rebuilt.
     - Both load run with the 48 fins of two demuxes and two samplers (34 PMOS and 14 NMOS).
