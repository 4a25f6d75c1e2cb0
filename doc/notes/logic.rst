The slice logic
===============

The logic trains and reads one byte slice: eight DQ lanes that share one strobe path. It runs in
the 750 MHz controller clock (clk, 1333 ps) and is written in synthesisable SystemVerilog, one
module a file, in rtl/. A sequencer trains the gate, the word framing, the sampler offsets, the
strobe duty, the strobe centre and the deskew of every lane, in that order, and then hands the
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
been read. A read of more than one burst is a continuous read of BL32 bursts. cont is high from en
and is dropped halfway through the burst before the last, so that the gate extends its count for
every burst but the last. The logic takes the gate to look at cont once a burst, at its falling edge
4 + k·BL/2 + BL/4 (halfway through the data of burst k), and to add BL/2 to its count when cont is
high there. A gate that looks elsewhere in the burst needs another drop cycle. For B bursts, cont
falls 2(B - 1) + q cycles after en, where q (1, 2 or 3) follows from the fine code against the
preamble width W in fine codes (a controller period is 2W codes). The drop then lies about half a
cycle from either check of the gate, which is why continuous reads use BL32 only: a BL16 burst lasts
one controller cycle and leaves no margin.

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

Write 1 to the control register to start. Every step counts its controller cycles and fails with
a time-out when it passes its limit, and the status names the step that failed.

.. list-table::
   :header-rows: 1
   :widths: 14 56 14 16

   * - Step
     - What it does
     - Limit (cycles)
     - Other failures
   * - gating
     - BL16 reads of the gating word 0x0F33 at every fine code of coarse cycles 0 to 3. The right
       edge of the pass run (the first toggling rise) is sharp, and beyond it the word comes back
       shifted by two bits for each strobe period the gate opens late. Shifts 1 to 5 span four
       periods, which is the static preamble W. The gate is set W/2 codes before the right edge.
     - 4096
     - no window
   * - framing
     - BL32 reads with the mark 0xCCF0 in the second word. Each lane that misses it slips one
       more bit, up to 15.
     - 1024
     - no mark
   * - offset
     - cal on, a continuous read, every sampler of every lane at once. Each trim code moves one
       step a judgement towards the flip of its sampler's decision (judged on the ninth word
       after each change) and stops after it.
     - 4096
     - code at an end
   * - duty
     - a continuous read of 1100 BL32 bursts. After 64 cycles of running strobe, 128 decisions
       alternate the chop phase, each 16 cycles long with its own phase code on dcc, and move
       that code by one. The dcc code is then the mean of the two.
     - 8192
     - code at an end
   * - centring
     - dly from 0 to 508 in steps of 4 with dsk at 32, four-burst PRBS reads. The longest pass
       run of each lane gives its centre, and dly is set to the mean of the centres.
     - 4096
     - no window
   * - deskew
     - dsk from 0 to 63 on every lane, each code read at dly D - h and D + h, where h is half the
       narrowest lane window less 8 codes. Each lane's dsk is set to the middle of its longest
       run that passes at both.
     - 4096
     - no window, code at an end
   * - duty_last
     - the duty step again, from the current code
     - 8192
     - code at an end

The left edge of the gating window is not used, because an opening armed while DQS is high
impedance passes whenever no chatter pulse follows it. Centring and deskew keep the longest run
for the same kind of reason: single passes flicker at the edges of the eye.

Ports to the slice
------------------

Every output changes on the rising edge of clk. Inputs from the demuxes belong to their own wclk.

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
     - clk
     - gate cont in a continuous read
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
by en, which falls only after wclk has stopped. The 16 wclk inputs are clocks of their own.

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
     - the codes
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
     - one lane each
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
- the gate as described above, with its count, cont and run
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

- training ends trained, or, in a case that cannot calibrate, failed in its own step
- CK duty at the pins within 50 ± 2 %, every sampler within one trim step of zero offset
- the spread of (dsk delay less injected skew) across the lanes at most 3 ps, and every lane
  reading 254 PRBS bits at its codes
- controller reads of 1 to 4 bursts (and 24 more with random gaps in the gaps case) compared bit
  by bit with the bits sent, and the logic's checker counting no error over the same words
- every gate opening within one strobe period of the middle of the static preamble, and every
  controller read closing the gate by count before en falls
- codes read back through the registers, a written dly applied and restored, a written slip
  shifting its lane's words
- every duty decision made after at least 20 ns of running strobe, and no read overlapping
  another at the DRAM

The reset test holds every input at a known level, releases reset and counts the output bits that
are x or z at three times. It runs once without reset first and fails unless that run finds
unknown outputs.

Results
-------

From ``signoff sim signoff/tisdq.toml logic --corner tt`` and ``signoff sim signoff/tisdq.toml
reset --corner tt`` on the logic as committed with this note (model, not transistors):

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - logic bench: cases, failures, cases that cannot calibrate
     - 27, 0, 3
   * - bits compared over controller reads, errors
     - 78,592, 0
   * - residual skew (nominal, skews to ±20 ps, ss and ff gate steps)
     - 0.83 to 1.66 ps
   * - CK duty after training (40 %, 50 % and 60 % sent)
     - 49.90 to 50.30 %
   * - largest sampler offset after trim
     - 2.58 mV
   * - training time from reset
     - 11,098 to 12,733 cycles (14.8 to 17.0 µs)
   * - failures of the cases that cannot calibrate
     - no strobe in gating (no window), 110 mV offset in offset (code at an end), 400 mV
       comparator offset in duty (code at an end)
   * - reset test: output bits checked, unknown after reset
     - 346, 0
   * - CPU time, logic bench with the model tests and its build, reset test
     - 45.9 s, 1.8 s

Each case that cannot calibrate ends in its own step with that step's failure, well inside the
step's time-out (gating after 2124 cycles of 4096, offset after 806 of 4096, duty after 3122 of
8192). No case reaches a time-out, so the time-outs themselves are not exercised by the bench.

The cases are nominal, alternating skews of ±20 ps, a spread of skews within ±20 ps, 40 % and 60 %
strobe duty, eight round trips across one controller period (5600 to 6767 ps), the ss and ff gate
steps (78.3 and 48.1 ps) at four round trips each, the comparator at +3σ and −3σ (15.9 mV),
reads with gaps, and the three cases that cannot calibrate.

The fault in signoff/faults/duty_sign.patch leaves the detector's decision uninverted on the
swapped chop phase. Applied to a copy, it makes all 24 trainable cases fail in the duty step,
so logic.failures is 24 at a limit of 0. signoff's own fault check was not run, because it first
reruns every row of the configuration.

Yosys (read_slang, synth) maps the logic to about 15,600 generic cells with 1,934 flip-flops and
no latch. The logic has not been through the OpenROAD flow.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Deskew found no window on lanes with injected skew.
     - The first pass run was taken, and a single pass at the flickering eye edge closed it.
     - Centring and deskew keep the longest run, and read four bursts a point.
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
