demux, the 1:4 deserializer
===========================

demux takes one sampler's 6 Gb/s output and hands it on as four 1.5 Gb/s bits (q0 to q3) with
a word clock wclk at a quarter of the strobe rate. Each sampler has its own demux, clocked by
the same pin as the sampler (CK for the even one, CKB for the odd one).

The strobe is buffered once into ckn and ckp. A 2-bit Johnson counter (flops a and b) clocked on
the rising edge of ck divides it by four, and flop a drives wclk and the local nibble clock wck. A
4-bit shift register (s0 to s3) takes d in on the falling edge of ck. d is stable from 45 ps after
the rising edge until 15 ps after the next one (182 ps). The falling edge comes about 40 ps
after the start of that window and 100 ps before its end, and it keeps the shift register from
changing while wck rises. On every rising edge of wck the nibble
register copies s3, s2, s1 and s0 into q0, q1, q2 and q3, so q0 holds the earliest bit.

All ten flops are static master-slave flops with transmission gates and clocked feedback
inverters. The strobe stops between bursts and the last nibble must wait on q until run falls,
so dynamic (TSPC) flops would lose their state.

While run is low the divider and the nibble register are held in reset. q0 to q3 and wclk are
then low. The shift register is not reset, because it is never read before it has been
refilled. The reset flops force both latches (NOR in the master, NAND in the slave), because run
can rise with ck at either level and the open latch then passes on the state of the closed one.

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
     - sampler q, full swing, changes 15 ps to 45 ps after each rising edge of ck
   * - ck
     - in
     - the sampler's own clock pin (CK or CKB), full swing, 6 GHz during a burst, static otherwise
   * - run
     - in
     - full swing, high during a burst, low holds the divider and the nibble register in reset
   * - q0 to q3
     - out
     - nibble, full swing, q0 is the earliest bit
   * - wclk
     - out
     - ck divided by four, full swing, duty about 50 %
   * - vdd
     - supply
     - 0.7 V
   * - vss
     - supply
     - ground

Timing
------

Rising edges of ck are counted from 1, starting with the first rising edge after run rises. Bit k
of the stream is the sampler's decision at edge k + 1. wclk rises on edges 1, 5, 9 and so on,
and falls on edges 3, 7, 11 and so on.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Nibble on q after wclk rises on edge
     - Contents
   * - 1
     - no stream bits (the shift register as it was before the burst), to be discarded
   * - 5
     - nibble 0, bits 0 to 3 (the toggling preamble)
   * - 9
     - nibble 1, bits 4 to 7 (the first data nibble)
   * - 4j + 5
     - nibble j, bits 4j to 4j + 3, with bit 4j on q0

A burst of N data periods gives N + 8 rising edges. Its last data nibble (j = N/4) is loaded on
edge N + 5, the first postamble edge, and stays on q until run falls, because no further wclk
rising edge follows. wclk falls on edge N + 7 while that nibble is on q, so it can be read on the
falling edge of wclk. A reader that takes each nibble on the wclk rising edge after the one
that loaded it will miss the last data nibble.

Each q changes once a wclk period, shortly after wclk rises, and is stable until shortly after
the next wclk rising edge. A bit taken at edge k + 1 therefore reaches q between one strobe period
(bit 4j + 3) and four strobe periods (bit 4j) after its own edge, plus the delays in the results
below.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Devices
     - Size
     - Reason
   * - Nckp to Nckbn (strobe buffers)
     - 2 fins
     - ckn and ckp each drive 24 clock gates in the six fast flops
   * - Nwbp to Nwon (word clock buffers)
     - 2 fins
     - wck drives the four nibble flops, wclk drives the next stage
   * - flop devices
     - 1 fin
     - every node drives one or two gates
   * - stacked devices of the reset NOR and NAND
     - 2 fins
     - keep the stacked pull-up or pull-down near that of an inverter
   * - Nrstp, Nrstn, Nbnp, Nbnn
     - 1 fin
     - light loads, rst only moves between bursts

Every internal net carries its 0.15 fF wire load.

Results
-------

The testbench benches/unit/demux_tb.sp runs three pairs of an even and an odd demux in one
transient. The pairs differ only in d, which changes 15 ps, 30 ps or 45 ps after each rising edge
of its own strobe. Every pair has its own kit inverters for CK, CKB and d, fed by PWL sources with
15 ps edges, and every q and wclk is loaded by a 2-fin inverter. run comes from an inverter with
100 ps edges. Three bursts of 24 rising edges are sent (duty 50 %, 48 % and 52 %) with run low for
2 ns between them. run rises 300 ps before the first strobe edge, with CK resting low and CKB
resting high, and falls 1 ns after the last one. d carries PRBS7. The checker reads q0 to q3 half
a period after the falling edge of wclk for nibbles 0 to 4 of each burst (60 bits a demux) and
checks that q0 to q3 and wclk are low while run is low. Delays and power come from the 30 ps pair,
and power is the mean current of its demux supply over the 23 strobe periods of the first burst.

Run it with ``tools/spice-run CORNER benches/unit/demux_tb.sp RUNDIR``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - bit errors, even and odd, d at 15, 30 and 45 ps
     - 0 of 360
     - 0 of 360
     - 0 of 360
   * - readings of q or wclk high while run is low (of 180)
     - 0
     - 0
     - 0
   * - CK rising edge to wclk rising edge (ps)
     - 41.7
     - 58.2
     - 31.4
   * - CKB rising edge to wclk rising edge, odd demux (ps)
     - 43.1
     - 59.6
     - 32.8
   * - wclk rising edge to q (ps)
     - 16.3
     - 23.7
     - 11.8
   * - power during a burst, even demux (µW)
     - 20.2
     - 18.6
     - 23.4
   * - power during a burst, odd demux (µW)
     - 23.2
     - 21.4
     - 26.7
   * - power with run low (µW)
     - 0.03
     - 0.23
     - 0.01

At tt the demux draws about 28.9 µA from vdd during a burst (33.1 µA for the odd one), far
inside its share of the sampler and demux budget. The odd demux draws more because its d has 15
transitions in that burst against 8 for the even one.

The timing window of d was measured with benches/unit/demux_window_tb.sp at tt. It runs one
burst a transient and moves the d edges of both demuxes together to 80, 70 and 60 ps before the
strobe edge and to 50, 60, 70 and 80 ps after it. Every bit is right from 80 ps before the edge
(the earliest point run) to 70 ps after it, and 9 of 40 bits are wrong at 80 ps after it. d may therefore change up to 25 ps
later than the 45 ps allowed for the sampler at tt. The window was not run at ss or ff.

Problems met
------------

No design change was needed after the first tt run. The testbench met three problems.

At ff ngspice found no operating point, and the first transient stopped at the first CKB edge
with a NaN on the strobe node. The supplies are therefore ramped from zero in 100 ps and the
transient starts with uic, and the strobe nodes carry their 0.15 fF wire load.

A first version swept the d delay with alterparam and reset in a loop. At ff its third transient
stalled at the first CKB edge although the same deck ran alone. The three delays are now three
pairs in one transient.

The checker first counted errors up from zero, so a vector lookup that failed left the count at
zero and looked like a pass. It now counts good readings and reports the difference from the
number of bits read.
