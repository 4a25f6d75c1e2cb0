demux, the 1:4 deserializer
===========================

demux takes one sampler's 6 Gb/s decisions and hands them on as four 1.5 Gb/s bits (q0 to q3)
with a word clock wclk at a quarter of the strobe rate. Each sampler has its own demux, clocked
by the same pin as the sampler (CK for the even one, CKB for the odd one). The block has 90
transistors, so the two demuxes of a lane take 180 of its instances.

Design
------

The sampler's SR latch changes q 20 to 50 ps after each rising edge of its clock and then holds
it for a whole period. demux takes every bit on the falling edge of ck, in the middle of that
period, into a latch that is open for that one half period only. Three capture latches (c1, c2,
c3) hold the first three bits of a nibble. On the falling edge after the fourth bit, the nibble
latches (n0 to n3) take c1, c2, c3 and the sampler output itself, and q0 to q3 are driven from
them for the next four periods.

The latch windows come from a two-bit Johnson counter on the rising edges of ck. Each of its
four latches gives both polarities, and the masters change half a period before the slaves, so
every half period that starts on a rising edge of ck is the AND of one slave and one master
signal. The capture and load windows are:

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Latch
     - Open from, to
     - Switches
   * - c1
     - rise 1 to fall 1
     - b_next_n and a in series (NMOS), b_next and a_n (PMOS)
   * - c2
     - rises 1 and 2 while clk is high, closes on fall 2
     - a_next_k and clk (NMOS), a_next_n and clkb (PMOS)
   * - c3
     - rises 2 and 3 while clk is high, closes on fall 3
     - b_next and clk (NMOS), b_next_n and clkb (PMOS)
   * - n0 to n3
     - rise 4 to fall 4
     - load and load_n from a NOR of b, a_next and armed_n

Rises are counted from the first rising edge of ck after run rises and repeat every four. A
capture latch is closed from the end of its window until after the nibble latches have closed,
so c1 to c3 are stable during the load. q3 is loaded straight from d (through an inverter), so
the fourth bit needs no capture latch.

In each series pair the first device listed sits on d and the second on the storage node. The
device next to the storage node must not turn on during the hold while the node between the pair
holds another bit, because that node would then share its level with the latch. In c2 and c3 it is
the clk device, and the node between holds the same bit from the close onwards. In c1 it is the
device on a, which stays off from rise 3 until the next rise 1. With b_next_n there instead, the
pair reopened onto c1 at fall 3 with the level d had at rise 3.

wclk is the slave output a, buffered. It rises on rises 1, 5, 9 and so on and falls on rises 3,
7, 11, so each falling edge of wclk lies three periods after the nibble was loaded and one
period before the next load.

Clock and reset
^^^^^^^^^^^^^^^

The ck pin drives one 2-fin inverter, the same pin load as the earlier demux. A NAND with run
makes the local clock clk, which is ck while run is high and held high while run is low. clkb is
its inverse. The counter's slaves are therefore open while run is low, and the reset devices
(PMOS on run) clear the masters, the slave of a, the capture latches and the nibble latches.
Every storage node then sits at a rail: a, b, a_next and b_next are low, the capture nodes are
high, and q0 to q3 and wclk are low. ngspice finds this operating point at every corner with no
initial conditions or node sets, through its own gmin stepping.

Because clk is held high, a rise of run is never a clock edge, whether ck rests low (the even
demux, CK in the static preamble) or high (the odd demux, CKB). The even demux opens its masters
when run rises and the odd one on the first falling edge of CKB, and both reach the state 10 on
their own first rising edge. The two demuxes therefore frame their nibbles the same way in every
burst.

The cleared counter is in the state that opens the nibble latches, so the load is also gated by
armed_n. armed_n is precharged while run is low and pulled low by clkb on the first falling edge
of clk, after a_next has closed the load window on that same edge. The first nibble after run
rises is therefore the cleared one (all zeros).

Static and dynamic storage
^^^^^^^^^^^^^^^^^^^^^^^^^^

Both latches of a are static (clocked feedback through a transmission gate). The gate keeps run
high after the last edge of a burst until en falls, and wclk must not move in that time. The
latches of b, the capture latches and the nibble latches are dynamic. During a burst each of them
is rewritten within four periods. While run is low each is held by a reset device, or in the slave
of b by its open input from the cleared master. After the last edge of a burst the dynamic nodes
float until run falls, which can change q after the last read but never wclk.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Use
   * - d
     - in
     - sampler q, full swing, settled within the latest d change of the results after each rising
       edge of ck
   * - ck
     - in
     - the sampler's own clock pin (CK or CKB), full swing, 6 GHz during a burst, static otherwise
   * - run
     - in
     - full swing, high during a burst, low clears the demux
   * - q0 to q3
     - out
     - nibble, full swing, q0 is the earliest bit
   * - wclk
     - out
     - ck divided by four, full swing, duty 50 %, read the nibble on its falling edge
   * - vdd
     - supply
     - 0.7 V
   * - vss
     - supply
     - ground

Framing
-------

Rising edges of ck are counted from 1, starting with the first rising edge after run rises. Bit k
of the stream is the sampler's decision at edge k + 1.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Falling edge of wclk on rising edge of ck
     - Nibble on q
   * - 3
     - the cleared nibble, no stream bits, to be discarded
   * - 7
     - nibble 0, bits 0 to 3 (the toggling preamble)
   * - 11
     - nibble 1, bits 4 to 7 (the first data nibble)
   * - 4j + 7
     - nibble j, bits 4j to 4j + 3, with bit 4j on q0

A burst of N data periods gives N + 8 rising edges. Its last data nibble (j = N/4) is loaded on
edge N + 4 and read on the falling edge of wclk at edge N + 7, during the postamble. No rising
edge of wclk follows it, so a reader that takes each nibble on a rising edge of wclk misses the
last one. This is the same framing as the earlier demux, except that the first nibble is now
the cleared one.

Using the demux
---------------

You read each nibble on the falling edge of wclk. The results give at least 482 ps of setup and
171 ps of hold there at every corner, and q changes only once every four periods, shortly after
the fourth strobe rise of the next nibble. Keep run high until the falling edge of wclk that
reads the last data nibble (edge N + 7). The gate does so, because run falls only with en.

q0 to q3 and wclk are sized for a gather input of 2 fins and its wire. If the strobe stops while
run is high, as in a read with no DQS, wclk holds its level and no nibble is written. q is then
held only on dynamic nodes and is not refreshed.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 36 12 52

   * - Devices
     - Fins
     - Reason
   * - pin inverter (Nckip, Nckin)
     - 2
     - keeps the CK and CKB pin loads of the strobe benches
   * - clock NAND, PMOS and NMOS
     - 2 and 3
     - clk carries eight latch gates and the clkb inverter
   * - clkb inverter
     - 3
     - keeps the overlap of clk and clkb short, since both latch polarities share them
   * - reset PMOS of a_next_n and a_hold
     - 2
     - overcome the open master or slave when run falls with ck low
   * - load NOR pull-up stack
     - 3
     - keeps the load window near half a period at ss
   * - load_n inverter, wclk driver
     - 2
     - four transmission gates, and the gather input with its wire
   * - every other device
     - 1
     - each node drives one to three gates

Every internal net carries its 0.15 fF wire load. That includes the stack nodes of the clock NAND
(clks), of the capture latches (c1_ns to c3_ps) and of the load NOR pull-up (lds1, lds2).

Results
-------

Two decks show the block at every corner, both run with ``tools/spice-run CORNER DECK RUNDIR``
on the schematic. Each places a real sampler (ip/sampler.sp, trim code 32) in front of each
demux, fed with PRBS7 (seed 37) at 12 Gb/s, 30 mV each side of 0.42 V through 200 Ω, so d is the
sampler's own SR latch output at the 60 mV eye height of the specification. CK and CKB come from
pulse sources with 15 ps edges through kit inverters sized like the ckgen pin drivers, run from a
2-fin inverter, and every q and wclk is loaded by a 2-fin inverter and its wire.

benches/unit/demux_tb.sp first runs an operating point with run low and no initial conditions,
and checks that every storage node of both demuxes sits at its cleared rail (the even demux with
ck low, the odd one with ck high). It then runs two bursts from that point: BL32 (24 rises, CK
duty 52 %) with run falling 1.5 ns after the last edge, and BL16 (16 rises, duty 48 %) with run
falling 0.3 ns after it. Each q is read at every falling edge of its wclk and compared with the
sent bits, the first read with zeros. The count of wclk falls must be exactly 6 and 4, and q and
wclk must be low at four times while run is low. Power is the mean demux supply current over
burst 1.

benches/unit/demux_window_tb.sp runs one BL32 burst. For the sampler-fed pair it gives the
output window: from every data read (a falling edge of wclk) back to the last change of any q
(setup) and forward to the next change (hold). Five more pairs take d from a 2-fin inverter that
switches a set time after each strobe edge (10 to 100 ps at the source), and the deck reports
the latest d change, measured at the d pin, with every nibble right.

.. list-table:: Figures of the schematic (ngspice), one run a deck and corner
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - operating point with run low, nodes off their rail (demux_tb)
     - 0
     - 0
     - 0
   * - bit errors, even and odd, two bursts, 80 bits of which 16 are cleared reads (demux_tb)
     - 0
     - 0
     - 0
   * - q or wclk high while run is low, 40 readings (demux_tb)
     - 0
     - 0
     - 0
   * - CK rising edge to wclk rising edge, even / odd (ps, demux_tb)
     - 34.6 / 34.6
     - 49.6 / 49.5
     - 25.2 / 25.2
   * - power during burst 1, even / odd demux (µW, demux_tb)
     - 11.2 / 11.4
     - 10.4 / 10.6
     - 12.8 / 13.1
   * - power with run low (µW, demux_tb)
     - 0.039
     - 0.179
     - 0.023
   * - bit errors of the sampler-fed pair, 40 bits (demux_window_tb)
     - 0
     - 0
     - 0
   * - output window at the wclk fall, setup / hold, worst of even and odd (ps, demux_window_tb)
     - 488 / 171
     - 482 / 171
     - 492 / 171
   * - hold of the last data nibble after its wclk fall (ps, demux_window_tb)
     - 171
     - 172
     - 171
   * - latest d change after the ck rise with every bit right (ps, demux_window_tb)
     - 83.7
     - 82.8
     - 84.2
   * - first d change in the sweep that gave errors (ps, demux_window_tb)
     - 93.6
     - 92.8
     - 93.8

The hold of the last nibble is the time until q changes on the load at the last postamble edge,
after gather has taken the nibble. The latest d change that still works is what a slow decision
near the sampler's trip point may use.

demux_tb also prints the sampler's slowest clk-to-d time (``sampler_clk_d_max_ps_e`` and ``_o``).
With the sampler as it now stands it reads 84 to 98 ps on the even side and 24 to 108 ps on the
odd side over the three corners, for the old demux as for this one. Each crossing is placed on a
clock grid that the deck assumes, and the odd side's spread points to crossings paired with the
wrong CKB edge, so the figure is left out of the table until that is checked.

demux_tb took 44 CPU s a corner and demux_window_tb 150, one ngspice at a time on this machine.
The doubled-wire run and the crossed corners have not been repeated for this version.

Design failures
---------------

The earlier demux shifted d into a 4-bit register on the falling edge of ck and copied it into a
nibble register on wclk, with static master-slave flops throughout and a divider of two more.
It worked at every corner but had 238 transistors, and the two in a lane made 476 of the lane's
1,900 instances, where the lane must stay under 1,000. It was replaced by the capture-and-load
design above, which needs seven data latches instead of sixteen.

The first run of the new design at tt read 1110 instead of the cleared nibble at the first
falling edge of wclk. The cleared counter is in the load state, so the nibble latches opened as
soon as run rose and took the cleared capture latches. They stayed open for about 25 ps in the
even demux and, by the same cause, until the first falling edge of CKB in the odd one. armed_n
now holds the load shut until the first falling edge of clk after run rises.

demux_tb first counted bit errors into ``vector(2)``, which ngspice fills with 0 and 1, and its
first reads named the outputs q0e instead of qe0, so a read of a missing vector kept its
starting value. Both showed as errors. The counters now start from ``vector(2)*0``, and every
measured value starts at -1 so that a failed read is an error.

In demux_window_tb the line ``alter @$source$side[pwl]`` took ``[pwl]`` as an index of the
variable side, so the d sources of the sweep were never written and every sweep pair failed.
The field name is now kept in its own variable.

With the stack nodes given their wire loads, demux_tb at ss read three q0 bits wrong in 80 (one
even, two odd), where the same deck without those loads read none. c1 then had its b_next_n device
next to the storage node. That device turns on again at fall 3, when the device on a has been off
since rise 3 and the node between them holds the level d had then, so the pair shared that stale
level with c1 before the load at rise 4. The 0.15 fF on the stack node was enough to flip c1.
Widening the c1 pair to 2 fins made it five errors, because it added junction capacitance to the
same node. The pair now has its a device next to c1, which stays off from rise 3 to the next
rise 1, and demux_tb reads every bit at tt, ss and ff.
