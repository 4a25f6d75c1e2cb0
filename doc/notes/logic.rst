The slice logic
===============

The logic trains and reads one byte slice: eight DQ lanes that share one strobe path. It runs in
the 750 MHz controller clock (clk, 1333 ps) and is written in synthesisable SystemVerilog, one
module a file, in rtl/. A sequencer trains the gate, the sampler offsets, the strobe duty, the
word framing, the strobe centre and the deskew of every lane, in that order, and then hands the
read path to the controller. A gather block per lane turns the demux nibbles into 16-bit words,
a PRBS7 checker counts errors, and a register block makes every code readable and overridable.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Contents
   * - tisdq_logic
     - top level, shares the read path between training and the controller
   * - sequencer
     - training steps, their time-outs and the status
   * - duty_loop
     - the chopped duty step with one code a chop phase
   * - offset_trim
     - the trim search of one sampler, 16 of them in the sequencer
   * - read_control
     - read command, gate en and cont, and the gather's read timing
   * - gather
     - nibble FIFOs of one lane and the 16-bit word with its bit slip
   * - prbs7, prbs_check
     - PRBS7 (x^7 + x^6 + 1) words and the per-lane error counts
   * - registers
     - codes, overrides, status and counts
   * - tisdq_pkg
     - step numbers, failure reasons, patterns and register addresses

Reads
-----

The logic asks the DRAM for a read with read_command, and raises the gate's en on a controller clock
edge gate_base + coarse cycles later (gate_base is 4 after reset). The gate opens at the first low
strobe after en plus its fine delay, closes itself by count, and en falls once the last word has
been read. A read of more than one burst is a continuous read of seamless bursts of one length,
BL16 or BL32.

In a continuous read, cont rises with en. The gate reads cont at its falling edges 4, 12, 20 and so
on, once a controller period, and each high reading adds 8 edges to its count (gate note). For B
bursts the first (B − 1)·BL/16 readings must see cont high and the next one must see it low. The
logic places the readings from what gating found. Reading j lies 1/8 + f/2W + 11/16 + j cycles
after en, where f is the fine code and W the static preamble in fine codes, so a controller period
is 2W codes. The 11/16 cycle is the 5.5 strobe periods from the middle of the static preamble to
the 4th falling edge, and the 1/8 cycle (167 ps) stands for the gate's code-0 delay and the ripple
of its count. cont is dropped on the clock edge, rising or falling, that lies nearest the middle of
the last high and the first low reading. With half-cycle steps the drop is then at least a quarter
cycle (333 ps) from both readings, less the error of the estimate. That error grows with f,
because the W that gating finds can be a code or more off, and it sets the margin found by the
bench (see Results).

The drop window is one controller period whatever the burst length, so BL16 and BL32 continuous
reads have the same margin.

Each demux writes its nibble into an 8-deep FIFO on the falling edge of its wclk, which follows
every load of q, the last one of a burst included. The write pointers are cleared while en is low.
The first two nibbles of a burst (the stale shift register and the toggling preamble) are read into
the slip register and not emitted. The first word is registered latency + 1 cycles after en rises
(latency is 4 after reset), and one word follows every cycle. In the model, with 0.4 ns from the
gate to a wclk edge, every gate opening from 0.14 ns to 2.6 ns after en writes a slot at least 1 ns
before it is read and does not write it again for at least 1 ns after. The word interleaves the two
demuxes (bit 0 is the first even bit), and a lane's slip s takes its word s bits back into the word
before.

Training
--------

Write 1 to the control register to start. The steps run in the order of the table below. Every
step counts its controller cycles and fails with a time-out when it passes its limit, and the
status names the step that failed.

.. list-table::
   :header-rows: 1
   :widths: 14 56 14 16

   * - Step
     - What it does
     - Limit (cycles)
     - Other failures
   * - gating
     - BL16 reads of the gating word 0x0F33 at every fine code of coarse cycles 0 to 3. The CK
       sampler bits of each lane give the word's shift, and a code takes the shift that at least
       five lanes read (see Gating). The right edge of the pass run (the first toggling rise) is
       sharp, and beyond it the word comes back shifted by two bits more for each strobe period
       the gate opens late. Shifts are counted from the base shift of the first pass run that is
       followed by a step (see Gating). Base plus 1 to base plus 5 span four periods, which is the
       static preamble W. When fewer steps fit in the fine range or the decode, the span of three
       periods is scaled by 4/3 and rounded. The gate is set W/2 codes before the right edge. A
       scan with no window runs once more with dly 128 codes away before the step fails.
     - 4096
     - no window
   * - offset
     - cal on, a continuous read, every sampler of every lane at once. Each code is found by a
       successive approximation from 32 over six decisions, one code bit a decision from bit 5
       down. A low decision clears the bit under test. A seventh decision at the final code fails
       the step if it is high at 63 or low at 0.
     - 4096
     - code at an end
   * - duty
     - a continuous read of 1100 BL32 bursts. After 64 cycles of running strobe, 128 decisions
       alternate the chop phase, each 16 cycles long with its own phase code on dcc, and move
       that code by one. The dcc code is then the mean of the two.
     - 8192 (duty limit register)
     - code at an end
   * - framing
     - BL32 reads with the mark 0xCCF0 in the second word, with the strobe split corrected.
       Each lane that misses it slips one more bit, up to 15. A lane that passes slip 15 clears
       every slip and framing starts once more with dly 128 codes away before the step fails.
     - 1024
     - no mark
   * - centring
     - dly from 0 to 508 in steps of 4 with dsk at 32, four-burst PRBS reads on seeds 0x37 and
       0x68 in turn. The longest pass run of each lane gives its centre, and dly is set to the
       mean of the centres. A run that an end of the dly range cuts is kept if every lane's run
       is at least 24 codes long.
     - 4096
     - no window
   * - deskew
     - dsk from 0 to 63 on every lane, each code read at dly D - h and D + h on both seeds, where
       h is half the narrowest lane window less 8 codes. A code that every lane has failed is
       left after its failing read. Each lane's dsk is set to the middle of its longest run
       that passes all four reads.
     - 8192
     - no window, code at an end
   * - duty_last
     - the duty step again, from the current code
     - 8192 (duty limit register)
     - code at an end

The codes are found in training and held. They do not follow temperature or supply, so run
training again after either has moved.

The left edge of the gating window is not used, because an opening armed while DQS is high
impedance passes whenever no chatter pulse follows it. Centring and deskew keep the longest run
for the same kind of reason: single passes flicker at the edges of the eye.

Centring and deskew read on two fixed seeds. A read of seed 0x37 starts 1011 after the idle line
and one of 0x68 starts 0111, so every lane, inverted or not, meets a lone 1 after a long low in
one of them. That bit has the narrowest eye of a read. The other steps keep the seed that counts
up from read to read.

The offset trim decides on the ninth word after each code change, which leaves eight words for
the trim gates and the demuxes to settle. A decision is high when more than four of the
sampler's eight bits in that word are high, so a tie counts as low. The search ends within one
step below zero offset, because it keeps the highest code whose decision is high. The offset
bench runs the same search in bench elements on the transistor samplers (see The offset bench
and the mismatch draw). The known-answer test offset_trim_logic_and_bench_agree (run by
``make -C src test``) checks that offset_trim in Icarus and the bench elements in ngspice give
the same code after each of the seven decisions, for both ends of the code range, one code from
each end, both alternating patterns and one pattern inside the range.

A walk of one code a decision would need up to 32 decisions where the search needs six, and the
offset bench spends one strobe period of transistor simulation on each, so the search is the
cheaper algorithm to keep in both places.

Gating
------

The slice gives the logic no signal of the strobe alone, so gating tells where the gate opened
from the framing of the gating word that comes back. That word passes through the samplers, and
the judgement is built to keep DQ timing out of it as far as the word allows.

Only the bits of the CK samplers (the even bits of each word) are decoded. The strobe duty moves
the CK fall, and with it the CKB sampler, by 25 ps at 40 or 60 % sent (35 or 65 % at rxdqs),
while the CK rise stays where the untrained codes put it. The eight even bits identify shifts 0
to 5 on their own. Each lane's even bits are compared with those of the gating word shifted by
each number of strobe periods, and a code takes the shift that at least five of the eight lanes
read. The skew of up to three lanes cannot fail gating, whatever its size.

Each even bit of the gating word opens a pair of equal bits. A CK sampler therefore reads its pair
from half a UI before the centre of the even bit to one and a half UI after it, and the CK rise
at the untrained codes must lie in that range on at least five lanes. Skew of ±20 ps between the
lanes leaves it there at the nominal timing origin.

The offset, duty and framing steps keep the gate code that gating found. Framing runs after the
duty step, when dcc has brought the CKB rise to its corrected place. With framing ahead of the
duty step, 60 % sent and DQ 20 ps early put the CKB sampler 45 ps late, past the end of its pair,
and framing failed (see Design failures). The slips of an earlier training are cleared when
training starts, because offset trim sorts each word's bits by sampler before framing has run.

At dly 0 and dsk 0 the strobe path from the pads to the sampler clock pins is longer than the DQ
path by 310 ps at tt and 402 ps at ss (model bench parameter decks, schematic), so a CK rise
samples the bit that its DQS edge launched 3.7 to 4.8 UI earlier, and more at higher codes. A gate that opens in the middle of the static
preamble therefore returns the gating word already shifted by two strobe periods, and the shift
of that correct opening depends on the corner. Gating takes the shift of the first pass run that
a step by one follows as its base and locks it, and the steps beyond are counted from there. If
the first step turns out to be the left edge of the static preamble (its run more than twice the
next), the base moves up by one. At the untrained dly code a CK rise can sit on a data edge, as it
does at tt (flip code 265 against 256), and then no lane reads a steady word or mark. Gating and
framing each retry once with dly 128 codes (about 0.4 UI) away. At ff dly spans 1.33 UI, so the
eye around the starting code may not fit in the range, and centring keeps a pass run that a range
end cuts. The strobe then lies inside the eye, off its centre by half the part cut away.

Failures
--------

A failed step ends training at once. The status shows failed, with the step and the reason, and
the sequencer writes no code after it. cal falls, and the duty loop is held stopped for as long as
the status shows the failure, so no loop moves dcc, dly, dsk or a trim. The codes stay in the
registers as they were at the failure, and a host write of any of them holds. A training read
that is in flight at the failure runs to its end, because the DRAM sends it anyway and the gate
must close by count. host_ready stays low until then.

A host write of dcc, dly or dsk while a read is in flight, from training or from the controller,
is held in the register block and applied on the first cycle after the read. This keeps the
codes still while the strobe passes through dcc, dly and dsk. A read of the register returns the
code in use, so the written code reads back once the read has ended. The other registers take a
write at once.

The limit of the two duty steps is 256 cycles times the duty limit register, which is 32 after
reset (8192 cycles). The loop needs 2112 cycles for its settling and 128 decisions, so a value of
8 or less times the duty step out.

Ports to the slice
------------------

Every output except gate_cont changes on the rising edge of clk. gate_cont can also fall on the
falling edge. Inputs from the demuxes belong to their own wclk.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 20 46

   * - Port
     - Width
     - Dir
     - Clock
     - Use
   * - gate_en
     - 1
     - out
     - clk
     - gate en, high for one read
   * - gate_cont
     - 1
     - out
     - clk, both edges
     - gate cont in a continuous read, the AND of a rising-edge and a falling-edge flop
   * - gate_bl32
     - 1
     - out
     - clk
     - gate bl32
   * - gate_fine
     - 5
     - out
     - clk
     - gate f4 to f0
   * - dcc
     - 7
     - out
     - clk
     - dcc d6 to d0
   * - dly_coarse, dly_fine
     - 3, 6
     - out
     - clk
     - dly c2 to c0 and f5 to f0 (code 64c + f)
   * - dsk
     - 8 x 6
     - out
     - clk
     - dsk k5 to k0 of each lane, lane 0 in bits 5 to 0
   * - trim_even, trim_odd
     - 8 x 6
     - out
     - clk
     - sampler t5 to t0 of the CK and the CKB sampler of each lane
   * - cal
     - 8
     - out
     - clk
     - rxamp cal of each lane, all high together during offset trim
   * - detclk, chop
     - 1, 1
     - out
     - clk
     - dutydet clk (one cycle high every 16) and chop
   * - up
     - 1
     - in
     - detclk
     - dutydet up, read two clk cycles after detclk rises
   * - wclk_even, wclk_odd
     - 8, 8
     - in
     - own
     - each demux's wclk, still while en is low
   * - q_even, q_odd
     - 8 x 4
     - in
     - wclk of the demux
     - each demux's q0 to q3, q0 in the lowest bit

The controller side has the register bus (reg_address, reg_write_data, reg_write, reg_read_data,
one cycle to read), reads on request (host_read with host_bursts, host_bl32 and host_seed, and
host_ready), the words (data, 8 x 16, and data_valid) and the DRAM read command (read_command,
read_bursts, read_bl32, read_pattern, read_seed).

For the flow, note three timing exceptions. The FIFO slots are written on wclk and read on clk
without synchronisers, at the fixed latency above. The write pointers are cleared asynchronously
by en, which falls only after wclk has stopped. The 16 wclk inputs are clocks of their own. The falling-edge flop of gate_cont
is fed from a rising-edge flop, which is a half-cycle path.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Address
     - Name
     - Fields
   * - 0x00
     - control
     - bit 0 start training, bit 1 clear counts (both self-clearing), bits 13 to 8 hold the slip,
       trim, dsk, dly, dcc and gate codes at their written values
   * - 0x01
     - status
     - bit 0 busy, bit 1 trained, bit 2 failed, bits 7 to 4 step, bits 11 to 8 failed step,
       bits 14 to 12 reason (1 time-out, 2 no window, 3 code at an end, 4 no mark)
   * - 0x02
     - gate
     - bits 4 to 0 fine, bits 7 to 5 coarse, bits 11 to 8 gate_base
   * - 0x03, 0x04
     - dcc, dly
     - the codes (a write during a read waits for its end)
   * - 0x05
     - latency
     - the first word is registered latency + 1 cycles after en rises
   * - 0x06
     - window
     - the static preamble in fine codes, found by gating
   * - 0x07
     - duty phases
     - bits 6 to 0 and 14 to 8, the two chop-phase codes
   * - 0x08 to 0x0F
     - dsk
     - one lane each (a write during a read waits for its end)
   * - 0x10 to 0x1F
     - trims
     - CK samplers of lanes 0 to 7, then CKB samplers
   * - 0x20 to 0x27
     - slip
     - one lane each
   * - 0x28 to 0x2F
     - errors
     - PRBS errors of each lane over controller reads, saturating
   * - 0x30
     - words
     - words checked, saturating
   * - 0x38
     - duty limit
     - bits 6 to 0, the limit of the duty steps in units of 256 cycles (32 after reset)

Step numbers are 1 gating, 2 framing, 3 offset, 4 duty, 5 centring, 6 deskew, 7 duty_last and
8 done.

The behavioural slice
---------------------

The logic bench closes the loops around a bit-by-bit model of the slice at byte width in
src/model/. All its parameters sit in one struct (model::Parameters) that a key=value file
overrides. The values the bench uses are nominal assumptions, not figures measured on the
transistors: benches/logic/nominal.par sets only the round trip and the strobe delay, and the
rest are the defaults in src/model/parameters.hpp (for example a gate step of 59.5 ps, dly 0.30 ps
and dsk 0.83 ps a code, 0.35 % of duty a dcc code, 15 mV sampler offset sigma and a 2.6 mV trim
step). The model contains:

- the DRAM strobe with its preambles and postamble, distorted in duty by the channel (40 % sent
  reaches rxdqs as 35 %), and seeded chatter at rxdqs while DQS is high impedance
- the gate, which counts falling edges and reads cont at edges 4, 12, 20 and so on, and run
- dcc, dly and dsk as delays of the CK and CKB edges of each lane
- DQ at each sampler input as a first-order response of the bits (30 ps) with seeded jitter
  (8 ps peak) and a skew per lane
- samplers with offsets and trims, cal, and the demuxes with their wclk and nibble timing
- the detector on lane 0 with two equal 2 ns poles, the chop swap and a comparator offset

It leaves out crosstalk, noise, the loss of narrow pulses in dcc and any CK to CKB skew. Its
known-answer tests run with ``make model-tests``.

Running the benches
-------------------

``make logic-lint`` runs Verilator with -Wall on rtl/. ``signoff sim signoff/tisdq.toml logic
--corner tt`` runs the logic bench (benches/logic.sh), which lints, runs the model's known-answer
tests, builds the Verilated bench with ``make logic-bench`` when a source has changed, and runs
every case. ``signoff sim
signoff/tisdq.toml reset --corner tt`` runs the reset test (benches/reset.sh). Progress goes to
progress.log in the run folder. Neither bench has corners, and both need Verilator 5 and Icarus 13
on the PATH.

Each case trains from reset through the register bus and is then checked:

- training ends trained, or, in a case that cannot calibrate, failed in its own step (and with
  reason time-out in the duty time-out case)
- CK duty at the pins within 50 ± 2 %, every sampler within one trim step of zero offset
- the spread of (dsk delay less injected skew) across the lanes at most 3 ps, and every lane
  reading 254 PRBS bits at its codes
- controller reads of 1 to 4 bursts, BL16 and BL32 (and 24 more with random gaps in the gaps
  case), compared bit by bit with the bits sent, and the logic's checker counting no error over
  the same words
- every gate opening within one strobe period of the middle of the static preamble, and every
  controller read closing the gate by count before en falls
- every cont drop of a controller read at least 83.3 ps (T/2) from the gate's readings either
  side of it, which leaves room for the count ripple and the en and cont wiring that the model
  leaves out
- codes read back through the registers, a written dly applied and restored, a written slip
  shifting its lane's words
- every duty decision made after at least 20 ns of running strobe, and no read overlapping
  another at the DRAM
- in the duty time-out case, dcc, dly and dsk written while the training read is still in flight
  unchanged until that read ends, then applied and read back, unchanged in every cycle of five
  later controller reads (three of them continuous), the status still failed, and no duty
  decision after the failure

The reset test holds every input at a known level, releases reset and counts the output bits that
are x or z at three times. It runs once without reset first and fails unless that run finds
unknown outputs.

Results
-------

From ``signoff sim signoff/tisdq.toml logic`` and ``signoff sim signoff/tisdq.toml reset`` on the
logic as committed with this note (behavioural slice, not transistors). Both run at tt alone.
The CPU times are the benches' own cpu_s figures from the same runs, on the shared machine.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - logic bench: cases, failures, cases that cannot calibrate
     - 37, 0, 4
   * - bits compared over controller reads, errors
     - 139,136, 0
   * - smallest time from a cont drop to the gate's nearer reading (cont_margin_ps)
     - 266.7 ps
   * - residual skew over every trainable case
     - 0.00 to 1.66 ps
   * - CK duty after training (40 %, 50 % and 60 % sent)
     - 49.90 to 50.30 %
   * - largest sampler offset after trim
     - 2.58 mV
   * - training time from reset
     - 11,472 to 13,320 cycles (15.3 to 17.8 µs)
   * - failures of the cases that cannot calibrate
     - no strobe in gating (no window), 110 mV offset in offset (code at an end), 400 mV
       comparator offset in duty (code at an end), duty limit of 1024 cycles in duty (time-out)
   * - reset test: output bits checked, unknown after reset
     - 346, 0
   * - CPU time, logic bench with the model tests and its build, reset test
     - 13.3 s, 0.10 s

The first three cases that cannot calibrate end in their own step with that step's failure, 2124,
565 and 3137 cycles after reset, inside the step limits of 4096, 4096 and 8192 cycles. The
fourth writes 4 to the duty limit register before it starts, and the duty step times out 2041
cycles after reset. Its codes written during the training read stayed unchanged until the read
ended 1183 cycles later, then read back as written (dcc 40, dly 300, dsk 20 on lane 2) and did
not move over the five controller reads that followed.

The cases are nominal, alternating skews of ±20 ps, a spread of skews within ±20 ps, 40 % and 60 %
strobe duty, each of 40 % and 60 % with four skew patterns (below), eight round trips across one
controller period (5600 to 6767 ps), the ss and ff gate steps (78.3 and 48.1 ps) at four round
trips each, a round trip of 6350 ps, the comparator at +3σ and −3σ (15.9 mV), reads with gaps,
and the four cases that cannot calibrate.

The strobe duty and skew cases all train, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 16 40 14 14 16

   * - Duty sent
     - Skew of lanes 0 to 7
     - dcc, CK duty
     - dly
     - Residual skew
   * - 40 %
     - +20 ps on every lane
     - 104, 50.00 %
     - 357
     - 0.83 ps
   * - 40 %
     - −20 ps on every lane
     - 104, 50.00 %
     - 223
     - 0.83 ps
   * - 40 %
     - +20, −20 alternating from lane 0
     - 104, 50.00 %
     - 289
     - 0.83 ps
   * - 40 %
     - −20, +20 alternating from lane 0
     - 104, 50.00 %
     - 291
     - 0.83 ps
   * - 60 %
     - +20 ps on every lane
     - 18, 49.90 %
     - 273
     - 1.66 ps
   * - 60 %
     - −20 ps on every lane
     - 18, 49.90 %
     - 140
     - 0.83 ps
   * - 60 %
     - +20, −20 alternating from lane 0
     - 18, 49.90 %
     - 207
     - 0.83 ps
   * - 60 %
     - −20, +20 alternating from lane 0
     - 18, 49.90 %
     - 207
     - 0.83 ps

A positive skew delays that lane's DQ. At 6350 ps a
reading of cont falls a third of a cycle before the rising edge on which a drop halfway through
the burst's data would fall, so that case fails unless the drop follows the gate's readings.

``build/logic/tisdq-logic-bench benches/logic/nominal.par --sweep 64``, run after ``make
logic-bench``, replaces the cases with trainings at 64 round trips evenly spaced over one
controller period (5600 to 6912 ps) at each of the three gate steps, which covers every fine code
that gating chooses. It took 33 CPU s. Its run with the logic as committed gives:

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Gate step
     - Fine codes
     - W found (codes)
     - Smallest cont margin
     - Median
     - Below 333 ps
   * - 59.5 ps
     - 0 to 23
     - 10 to 12
     - 100.0 ps
     - 490 ps
     - 7 of 64
   * - 78.3 ps
     - 5 to 23
     - 8 to 10
     - 100.0 ps
     - 469 ps
     - 14 of 64
   * - 48.1 ps
     - 0 to 27
     - 12 to 19
     - 266.7 ps
     - 500 ps
     - 6 of 64

All 192 trainings pass every check. The two 100 ps cases have a large fine code and a W one to two
codes from the true 11.2 or 8.5 codes (fine 19 with W 10 at 59.5 ps, fine 23 with W 8 at 78.3 ps),
so the estimate of the readings is at least 230 ps off. The quarter cycle that the half-cycle drop
gives is met only where W is close.

The fault in signoff/faults/duty_sign.patch leaves the detector's decision uninverted on the
swapped chop phase. Applied with ``patch -p1`` to an exported copy of the tree and built there
with ``make logic-bench``, the bench (``build/logic/tisdq-logic-bench benches/logic/nominal.par``)
fails all 33 trainable cases, 27 in the duty step and 6 in duty_last, and ends duty_code_at_end
in duty_last instead of duty, so logic.failures is 34 at a limit of 0. signoff's own fault check
was not run, because it first reruns every row of the configuration.

Yosys with the slang plugin (read_slang of rtl/ with tisdq_pkg.sv first, then ``synth -top
tisdq_logic`` and ``stat``) maps the logic to 16,366 generic cells with 2,120 flip-flops and no
latch. The logic has not been through the OpenROAD flow.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - With every model parameter measured, training failed in gating at tt, ss and ff.
     - The strobe path is 3.7 to 4.8 UI longer than the DQ path, so the word of a correct opening
       came back shifted by two periods, and gating looked for a run of shift 0.
     - Shifts are counted from a locked base. At tt the untrained CK rise sat on a data edge, and
       gating and framing now retry 128 dly codes away.
   * - At ff, centring found no whole window with every parameter measured.
     - dly spans 1.33 UI at ff, and the eye around the starting code ran past an end of it.
     - Centring keeps a cut run of at least 24 codes.
   * - A relative base taken afresh at every coarse cycle put the gate a period late with a
       48.1 ps gate step (logic bench case gate_step_481_round_trip_6017).
     - A coarse cycle that starts inside the toggling preamble read a shifted word and took it as
       its base.
     - The base is locked at the first step and kept over the coarse cycles.
   * - Deskew found no window on lanes with injected skew.
     - The first pass run was taken, and a single pass at the flickering eye edge closed it.
     - Centring and deskew keep the longest run, and read four bursts a point.
   * - On the link model, deskew left the lanes with inverted data up to 14 codes from the others
       with no injected skew.
     - Each code was read on a new seed, so a lane met the lone 1 after the idle line at some
       codes and not at others, and its window edges followed the seeds.
     - Centring and deskew read on the two fixed seeds above, and deskew reads each code on both.
   * - At ff on the link model, lanes 1 and 4 of the 20 ps pattern found no deskew window.
     - Centring took the narrowest window on changing seeds, which left too little of the eye for
       the deskew seeds at D - h and D + h.
     - Centring alternates the deskew seeds.
   * - Gating chose a window one code wide at some round trips.
     - An opening armed in the high-impedance chatter passes when no chatter pulse follows, so
       lone passes appear before the preamble.
     - Gating no longer uses the left edge.
   * - The gate sat 200 ps from the middle of the preamble when the window crossed two coarse
       cycles.
     - The window width came from the fuzzy left edge, and the split window's formula took the
       controller period as twice that width.
     - The width comes from the shifted words beyond the sharp right edge (four strobe periods).
   * - Framing failed by time-out right after a long gating scan.
     - The step count of gating was judged against framing's limit in framing's set-up cycle.
     - The set-up cycle, which clears the count, is not judged.
   * - With the ff gate step, a gate opening 0.14 ns after en lost the first two bursts of every
       continuous read.
     - The first word is registered one cycle later than counted, so the FIFO slot had been
       written again before it was read.
     - The latency register resets to 4, which places the read between the last write and the
       next write of a slot for openings from 0.14 to 2.6 ns.
   * - With the gate reading cont every eight falling edges, some controller reads were closed by
       en instead of by count, at round trips 6267 and 6433 ps and at two of four round trips with
       each of the ss and ff gate steps.
     - The logic dropped cont halfway through the burst before the last, taking the gate to read it
       once a burst, halfway through the data. The gate's reading then lay up to half a cycle from
       the drop, on either side.
     - The logic places the gate's readings from the fine code and W and drops cont on the rising
       or falling clock edge nearest the middle of the two readings around the drop.
   * - With the ss gate step, reads at fine codes 20 and 21 were not closed by count.
     - W came out as 7 codes instead of 8.5, because the four-shift span was scaled by 4/3 with
       truncated shifts, and the drop fell past a reading.
     - The four-shift window is rounded.
   * - With 60 % strobe duty and DQ 20 ps early on every lane or on every other lane, gating
       found no window.
     - Gating asked every bit of every lane to read the gating word. The duty put the CKB rise
       25 ps late and the skew 20 ps more, so the CKB samplers read the next pair of bits.
     - Gating decodes the CK sampler bits alone and takes the shift that five lanes read.
   * - With that change alone, framing failed in the same three cases.
     - Framing ran before the duty step, with the CKB samplers still 45 ps late.
     - Framing runs after the duty step.
   * - After a duty time-out the loop kept deciding and rewriting dcc through the rest of the
       training read, so a host write of dcc was overwritten.
     - The failure cleared only the sequencer's status, and the registers took the loop's code
       in every cycle while it was busy.
     - A failure holds the duty loop stopped, and host writes of dcc, dly and dsk wait for the
       read's end.
