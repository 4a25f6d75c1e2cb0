gate, the DQS gating
====================

gate passes the strobe from rxdqs to dcc only during a read burst. It opens in the static
preamble, a trained time after the logic raises en, and shuts itself after the last postamble
edge, before DQS goes to high impedance and rxdqs has no defined output.

When en rises, a delay line set by the 5-bit code f4 to f0 raises the armed level. The line has
five binary sections of 1, 2, 4, 8 and 16 unit cells, and each section is either passed through
or bypassed by a two-way NAND select driven by its code bit, so code 0 is the shortest delay.
armed feeds two latches that are transparent only while dqs is low. The open latch raises run,
and the window latch enables a NAND that gates dqs onto out. Both latches can change only while
dqs is low, so out never starts or ends with a runt pulse.

A ripple of five toggle flops counts the falling edges of out. For BL16 the count stops the
gate at 16 (q4 rises), and with bl32 high at 24 (q4 and q3). The stop reaches the window latch
within the 2 T of static low after the last postamble edge, and the window closes with out low.
The count of 16 ripples q3 low before q4 rises, so q4 and q3 are never high together on the way
to 24 and the BL32 stop cannot glitch. With cont high the stop is masked and the gate stays open
until en falls. run stays high after the window closes, because the demux still needs the last
edges that are in the delay line. It falls only with en.

While en is low, the delay cells are cleared through their own reset devices within one cell
time, and the latches and flops through their clear inputs. out and run are then low, which is
also the power-up state. A burst that loses an edge leaves the gate open only until en
falls, so the next burst starts from a cleared counter.

Each unit cell is two inverters, each driving a resistor into the gate capacitance of an NMOS
and a PMOS of 8 fins. Every delay element is slower at ss than at ff, and of the cells that were
simulated a resistor into gate capacitance spreads the least (about 1.6 times between ss and
ff). The first cell of each section takes a sharp
edge from the select, where every other cell takes the slow edge of the cell before it, so its
leading resistor is 17 kΩ instead of 14 kΩ to give every cell the same delay.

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
     - full-swing level, high keeps the gate open until en falls (continuous read)
   * - f0 to f4
     - in
     - full-swing delay code from en to the opening, f4 is the MSB, code 0 the shortest
   * - bl32
     - in
     - full-swing level, high closes after 24 falling edges instead of 16
   * - out
     - out
     - gated strobe, full swing, low while the gate is shut, drives the dcc input
   * - run
     - out
     - full swing, rises when the gate opens and falls with en, drives the demux resets
   * - vdd
     - supply
     - 0.7 V
   * - vss
     - supply
     - ground

gate needs no bias current.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Devices
     - Size
     - Reason
   * - delay cell resistors
     - 14 kΩ
     - about 59 ps a cell at tt, which keeps the step under 83 ps at ss and the range over
       1333 ps at ff
   * - leading resistor of the first cell of a section
     - 17 kΩ
     - equalizes the first cell, which sees a sharp input edge, with the others
   * - delay cell gate capacitors
     - 8 fins
     - large against the 0.15 fF wire load, whose spread would widen the corner spread
   * - delay cell inverters and reset devices
     - 1 fin
     - drive only the resistors, and clear a node within one cell time
   * - enable buffers (enb, enr)
     - 4 fins
     - fan out to the clears of 31 cells, two latches and five flops
   * - strobe NAND
     - 2 fins up, 4 fins down
     - the two-high pull-down matches the single pull-up, to keep the duty of out
   * - out driver
     - 4 fins
     - drives the 4-fin dcc input inverter
   * - run driver
     - 2 fins
     - drives two 2-fin demux reset inverters
   * - latches, flops and logic
     - 1 fin
     - every node drives one or two gates

Every internal net carries its 0.15 fF wire load.

Results
-------

Two testbenches are used. benches/unit/gate_delay_tb.sp holds dqs low and pulses en 32 times,
stepping the code from 0 to 31 while en is low, and measures en to run for each code. It is the
bench for the range and step at every corner. benches/unit/gate_tb.sp runs five bursts at the
code 16 with en raised so that, at tt, the gate opens in the middle of the static preamble:

- BL16, which must close after 16 falling edges
- BL32 with bl32 high, which must close after 24
- a long toggle with cont high, cut by en falling while dqs is high
- a BL16 burst that loses six edges and leaves the gate open into the chatter
- a normal BL16 burst after it, which must close after 16 again

dqs comes from a 4-fin kit inverter driven by a PWL source with 15 ps edges. Before and after
each burst it chatters with pulses of 23 ps to 95 ps and then sits high, as rxdqs may when both
DQS lines sit at 0 V. en comes from a 1-fin inverter, the codes and modes are DC levels, out is
loaded by a 4-fin inverter and a wire, and run by two 2-fin inverters. The gate has its own
supply, and power is its mean current times vdd.

Run them with ``tools/spice-run CORNER benches/unit/gate_tb.sp RUNDIR`` and the same for
gate_delay_tb.sp. Both print their figures as ``name = value``.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (gate_delay_tb.sp)
     - tt
     - ss
     - ff
   * - delay at code 0, en to run (ps)
     - 139
     - 201
     - 100
   * - range, code 31 less code 0 (ps)
     - 1823
     - 2368
     - 1461
   * - largest step (ps)
     - 59.5
     - 78.3
     - 48.1
   * - smallest step (ps)
     - 58.1
     - 75.7
     - 45.0

The limits are a range of at least 1333 ps and steps of at most 83 ps at every corner. The tt and ss
columns were run before the shunt and the 1 ps step were added to gate_delay_tb.sp (2 ps
maximum step, no shunt). The ff column comes from the deck as it stands.

.. list-table::
   :header-rows: 1
   :widths: 64 36

   * - Figure (gate_tb.sp, tt)
     - Value
   * - falling edges at out, BL16, BL32 and the BL16 after the lost edges
     - 16, 24 and 16
   * - first dqs edge of the toggling preamble to the first edge of out (ps)
     - 8.4 in every burst
   * - opening (run rising) before that edge (ps)
     - 332
   * - last dqs falling edge to the last falling edge of out (ps)
     - 9.6
   * - highest out while shut, before the opening and after the close (mV)
     - 1.6
   * - highest out from 150 ps after en falls in the cont burst (mV)
     - 1.6
   * - falling edges at out in the cont burst, up to en falling
     - 41 (40 full pulses and the one cut by en)
   * - falling edges at out in the burst that lost edges
     - 17 (10 of the burst and 7 of the chatter)
   * - en falling to run falling (ps)
     - 45
   * - dqs to out insertion delay, rising (ps)
     - 8.4
   * - out high time less dqs high time (ps)
     - 1.2
   * - power with en low (µW)
     - 0.02
   * - power while running in a continuous read (µW)
     - 15.7

At tt the gate draws about 22 µA from vdd while it runs and 26 nA while en is low, a small part
of the 1.5 mW that it shares with dly and dcc.

The burst that lost edges shows the one case in which the chatter reaches out. The counter
closes the gate only when it reaches its count, and en falling clears it, so the next burst
opens and closes normally. When en falls while dqs is high (the cont burst), out falls with it
and the last pulse is cut short. run falls 45 ps after en and resets the demux, so that pulse
never reaches a later burst.

Only the range and the step have been run at ss and ff. The bursts, the duty change and the
power are tt figures. With the code 16 of tt the gate opens about 340 ps later at ss, past the
end of the static preamble, so a burst run at another corner needs the code trained there.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - A current ramp into an ideal capacitor varied 3.3 times between ss and ff, so no code
       step could meet both the 83 ps step at ss and the 1333 ps range at ff.
     - Transistor current and the capacitor spread both move against the delay.
     - The delay comes from resistors into gate capacitance, about 1.6 times between ss and ff.
   * - A ramp onto binary-weighted gate capacitors was not monotonic (code 16 shorter than
       code 15).
     - Switched-off capacitors still carry a code-dependent share of their capacitance.
     - A delay line of equal unit cells in binary sections replaced the ramp.
   * - Cells that cleared through a NAND with a two-high pull-down, and cells with small gate
       capacitors, spread 1.5 to 1.8 times between ss and ff.
     - The stacked pull-down and the ideal wire load carry most of the delay.
     - Cells clear through separate reset devices, and 8-fin gate capacitors swamp the wire.
   * - With equal cells the step into code 16 was 67 ps at tt against 56 ps for odd codes,
       about 87 ps at ss.
     - The first cell of a section sees the sharp edge of the select and is faster.
     - The leading resistor of each first cell is 17 kΩ. The steps are now 58.1 ps to 59.5 ps at
       tt.
   * - ngspice stopped with a time step too small at a code source branch.
     - The branch carries only pA of gate leakage and fails the default abstol.
     - The testbenches set abstol to 0.1 nA.
   * - At ff the operating point failed, and with a 2 ps maximum step the transient stopped
       when the gate opened.
     - The gate capacitor devices leave internal nodes singular, and the opening is too sharp
       for 2 ps steps at −40 °C.
     - gate_delay_tb.sp sets rshunt to 10 GΩ and runs with a 1 ps maximum step.
