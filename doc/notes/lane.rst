The lane bench
==============

The lane bench (benches/lane.sh, bench lane in signoff/tisdq.toml) carries PRBS7 from the DRAM
driver through pads, the long channel with termination on and both aggressors switching, into the
transistor slice, and compares every data bit that comes out of the two demuxes with the bit that
was sent. Every block of the data path and of the strobe path is transistors; the only ideal parts
are the bench's sources, the channel ladders and the ideal R and C inside the blocks.

How a run finds its codes
-------------------------

The lane instantiates the slice's top cell (ip/top/slice.sp), which holds the pins, termination,
receivers, strobe path, samplers and demuxes of one bit with the wire loads of the nets between
blocks. The bench supplies the DRAM drivers and pads, the channel ladders, the neighbours' pins and
receivers, Vref, the codes and the controller's en, cont, detclk and chop. The codes come from the
logic, trained on the link model with parameters that the bench measures at its corner:

1. A DC run of the drivers, channel and termination gives the victim's two far-end levels. Vref is
   their mean, applied through 200 ohm. The same run gives the bias rails, which the lane takes as
   start levels for its operating point.
2. A DQS run (the DRAM's two drivers, the DQS channel ladders, pads, termination and rxdqs) gives
   the delay from the DRAM's first toggling rise to the strobe's crossing at the pads.
3. The model's block runs follow, exactly as the model bench makes them: the long channel and the
   receiver with both samplers clocked, and the parameter decks of the model note (DQ and DQS
   flight, the strobe path at three dcc codes, dly and dsk at sparse codes read settled, the gate,
   the sampler's offset, trim step and aperture, and the duty detector). The lane's samplers carry
   no mismatch draw, so lane 3 of the model takes the measured systematic sampler offset.
4. ``tisdq-model-bench lane`` trains the Verilated logic on the model at the corner (long channel,
   termination on, no injected skew) and then makes one read of the lane's bursts at the codes
   found. It writes lane 3's codes (gate fine and coarse, dcc, dly, dsk, both trims and gather's
   slip), the lead of en on the static preamble at the pads, and the bit that the first CK and
   CKB rises take, counted from data bit 0 at the sampler input.
5. en rises by that lead before the lane's own static preamble at the pads, and the controller
   grid is laid through that rise.
6. The lane itself is one ngspice run: reads of seamless BL32 bursts (four by default), each with a
   4-period static preamble, a 4-period toggling preamble, the data, a 4-period postamble and 2
   periods of static low, separated by high impedance. The reads are spaced by a whole number of
   controller cycles, so en rises at the same grid offset for every read. cont is high through
   each read and drops three periods before its last burst. The duty detector runs on the
   controller clock with its chop toggling every decision, as it does in a continuous read. The
   run ends six periods after the last read's tail.

The bench has no calibration deck of its own. A code that the model places wrongly shows up in the
lane as errors, as a rise off its eye centre, or as a first bit that differs from the model's.

Each demux hands out the last data nibble of a read on the third CK rise of the postamble, which
reaches the demux about 81 periods after the read starts at ss. A run that stops earlier loses that
nibble from the last read, so keep the end six periods past the tail if you change the read timing.

The victim carries one PRBS7 stream (seed 37) that runs on over every read, so 256 bits send each of
the 127 positions of the sequence at least twice. The aggressors carry the same sequence 42 and 85
bits on, which keeps them uncorrelated with the victim and with each other over the run. The bench
prints the positions covered (``prbs_positions``, ``prbs_least_sends``) and the offsets.

The bits are compared by position. ``tisdq-meas bits`` compares received bit i of each demux
with sent bit N + 2i of the same read, where N is the first bit that the model gives for that
sampler's clock less the demux's first nibble, which holds the reset state. No alignment search is
made, so a framing error shows up as errors. ``tisdq-meas frame`` runs once with CK and once with
CKB. Each run finds the data path delay from the correlation of the sampler input with the sent
bits, places the eye centres on that grid, frames every rise of its clock in the first read's data
against them, and counts back to the bit that its first rise takes. A rise more than 0.3 UI from
every eye centre fails the bench. The bench prints both first bits (``mdl_first_ck_bit`` and
``sch_first_ck_bit``, and the same for CKB).

The eye is classed by the sent bits over data UIs only. The bench prints it at the best phase
(``sch_eye_height_mv``, ``sch_eye_width_ui``, the rows) and as each sampler sees it at its own clock
edges (``sch_eye_height_ck_mv``, ``sch_eye_width_ck_ui`` and the same for CKB).

The dsk code and the trims are lane 3's codes from the training. The lane's samplers have no
mismatch draw, so its trims show what the logic trims on the model's systematic offset.

Figures
-------

Energy is the mean power from the IP supply over the first read's data, divided by 12 Gb/s. The
neighbours' receivers sit on their own supply and bias and are not counted. Termination power is
that of the victim's termination leg, which returns through its own pin of the slice, and driver
power is that of all five DRAM drivers.

.. list-table:: Lane bench at 1 ps in the clean-clone CI run of commit 484a2be (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - codes from the logic (gate, dcc, dly, dsk, trims)
     - 7, 63, 395, 31, 31 and 32
     - 5, 76, 240, 31, 31 and 31
     - 9, 58, 92, 27, 31 and 31
   * - model's flip codes at dsk 32 and dcc 64 (even, odd)
     - 265, 259
     - 134 and 364, 155 and 389
     - 294, 281
   * - bit errors, bits compared
     - 0, 256
     - 0, 256
     - 0, 256
   * - first bit of CK and CKB, transistors (model)
     - -3 and -2 (the same)
     - -2 and -1 (the same)
     - -5 and -4 (the same)
   * - eye at the sampler input, best phase
     - 506 mV, 0.58 UI
     - 280 mV, 0.56 UI
     - 620 mV, 0.58 UI
   * - eye at the CK edges, at the CKB edges
     - 464 mV, 398 mV
     - 250 mV, 303 mV
     - 591 mV, 498 mV
   * - CK and CKB rises from their eye centres, mean
     - -0.146, -0.134 UI
     - -0.129, -0.034 UI
     - -0.156, -0.135 UI
   * - PRBS7 positions sent, fewest sends of one
     - 127, 2
     - 127, 2
     - 127, 2
   * - sampling split at the sampler pins
     - 50.68 %
     - 54.92 %
     - 51.09 %
   * - energy, IP supply
     - 0.183 pJ/bit (2.19 mW)
     - 0.149 pJ/bit (1.79 mW)
     - 0.237 pJ/bit (2.84 mW)
   * - termination and driver power
     - 1.02 mW and 14.6 mW
     - 0.58 mW and 10.0 mW
     - 1.56 mW and 20.2 mW
   * - model agreement, height and width
     - 2.61 %, 5.41 %
     - 11.64 %, 11.11 %
     - 2.54 %, 8.11 %

The first bits of both samplers match the model at every corner, so the words are compared where
the logic puts them. Every rise lands early of its eye centre by 0.13 to 0.16 UI (0.03 UI for CKB
at ss), which the eyes at the edges show as the gap to the best-phase eye. At ss the split reads
54.92 %, because the model's dcc table is taken at dly 0 while the lane runs at dly 240, and dly
moves the duty (signoff/pending, lane-origin, lane-split and dly-duty). ``signoff sim
signoff/tisdq.toml lane --corner CORNER`` on commit bc86543 gave the same codes and first bits, but
its figures stopped at framing, because the transient was written with seven digits and two time
points 0.1 fs apart printed alike (Design failures).

Run time
--------

Size any change to the bench as BSIM-CMG instances × simulated ns × 0.04 CPU s before you run it.
The rate holds at the bench's 1 ps maximum step. The bench prints the CPU time of its child
processes up to the lane deck (``cpu_blocks_s``: the DC and DQS decks, the model's block runs and
parameter decks, and the training), of the lane deck alone (``cpu_lane_deck_s``) and of the whole
bench with the model replay (``cpu_s``). ``make test`` lists ``cpu_s`` of every bench run under the
sign-off run folder (tools/cpu-table).

The block runs are those of the model bench (model note). They took 189 CPU s at tt and 388 CPU s
at ff in ``signoff sim signoff/tisdq.toml lane`` on commit bc86543 with six corner benches side by
side, where the calibration decks that they replace took 163 to 229 CPU s. At ff the model's
sampler deck stops at a 2 ps maximum step and runs again at 1 ps (signoff/pending, model-cpu). The
lane deck took 1,665 CPU s at tt and 1,712 CPU s at ff in the same runs, against 980 to 1,106 CPU s
in earlier CI runs at its old codes with eight benches side by side.

The lane deck spends its 182 periods as follows: two before the first read, 78 for each read (64
of them data), 18 of high impedance between the reads and six after the last. 128 periods, or
70 %, carry compared bits, and the rest cannot go. en must stay high until each demux has handed
out its last nibble and then low for one controller cycle, with both edges on the grid. The last CK
rise of the first read comes 1.0 to 1.3 ns before en falls, less than the 1.33 ns that one cycle
fewer would take off. The last nibble of the second read leaves the demuxes 0.17 ns after the tail
at ss. A stop two periods after the tail would take 2 % off the deck and leave that nibble 0.16 ns,
so the stop keeps its six periods. Its instances are these:

.. list-table:: Instances of the lane deck
   :header-rows: 1

   * - Part
     - Instances
   * - dly
     - 280
   * - two demuxes
     - 180
   * - gate
     - 175
   * - dsk
     - 166
   * - five DRAM drivers
     - 120
   * - two samplers
     - 106
   * - dcc
     - 94
   * - the neighbours' receivers and their bias
     - 47
   * - dutydet
     - 29
   * - ckgen, rxamp, rxdqs, dist
     - 83
   * - gather's inputs and the detector's output load
     - 22
   * - ten pads, five termination legs, bias
     - 28

The neighbours' receivers stay whole. rxamp is a single folded stage, so its input stage holds 18
of its 22 devices, and a cut-down copy would take less than 1 % off the deck while the bench kept a
second netlist of the receiver to maintain.

.. list-table:: CPU of the bench at 1 ps
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - clean-clone CI run of 484a2be, codes from the logic
     - 1,637 s (183 s and 1,453 s)
     - 1,470 s (177 s and 1,292 s)
     - 1,578 s (370 s and 1,207 s)
   * - clean-clone CI run of b5fdc7b, the bench's own calibration decks
     - 1,216 s (217 s and 980 s)
     - 1,103 s (194 s and 889 s)
     - 1,331 s (222 s and 1,086 s)

Each cell gives ``cpu_s`` with the runs before the lane deck and the lane deck in parentheses, every
bench side by side. In the run of 484a2be the delay and strobe benches, whose decks did not
change, took a third more CPU than in that of 8f78dd6, so part of the rise is the machine. The
budget is 1,300 CPU s a corner, and the lane deck alone is sized at 1,614 CPU s. The deck must
come to about 850 to 1,000 instances at 30.3 ns to fit with room, and the model's sampler deck
must run at 2 ps at ff (signoff/pending, lane-cpu and model-cpu). dly at its planned 150 devices
would take 130 instances off the lane deck.

Maximum step
~~~~~~~~~~~~

Every deck of the bench runs with Gear integration at one maximum step, 1 ps by default
(``--max-step``). The time points are bounded by the maximum step nearly everywhere, so the step
sets the cost, and it must be the same in every deck, because the calibration codes must hold in
the lane. A deck that stops on "timestep too small" is run again at half the step. A step change
is taken only where every figure moves by much less than its distance to its limit and by much
less than the resolution at which it is judged.

A larger step was tried on a cut-down copy of the bench at ss, where the eye is smallest: one read
of two bursts (64 bits compared, a 9.0 ns lane deck), with
``tools/bench-run ss RUNDIR benches/lane.sh --reads 1 --bursts-per-read 2 --max-step STEP``
(schematic). The model figures do not move with the step, because the model's block decks run at
2 ps in every case.

.. list-table:: Cut-down lane at ss against the maximum step (schematic)
   :header-rows: 1

   * - Figure
     - 1 ps
     - 1.5 ps
     - 2 ps
   * - codes found (gate, dcc, dly)
     - 10, 80, 271
     - 10, 80, 265
     - 10, 80, 256
   * - bit errors, bits compared
     - 0, 64
     - 0, 64
     - 0, 64
   * - eye at the sampler input, best phase
     - 300.0 mV, 0.625 UI
     - 300.4 mV, 0.625 UI
     - 300.5 mV, 0.641 UI
   * - eye at the CK edges, at the CKB edges
     - 286.5 mV, 193.8 mV
     - 287.0 mV, 211.9 mV
     - 290.1 mV, 243.6 mV
   * - CK and CKB rise from the eye centre, worst
     - 0.106 UI, 0.141 UI
     - 0.108 UI, 0.136 UI
     - 0.103 UI, 0.117 UI
   * - sampling split at the sampler pins
     - 52.95 %
     - 52.50 %
     - 51.51 %
   * - energy, IP supply
     - 0.1386 pJ/bit
     - 0.1384 pJ/bit
     - 0.1381 pJ/bit
   * - model agreement, height and width
     - 13.25 %, 5.00 %
     - 13.37 %, 5.00 %
     - 13.39 %, 2.44 %
   * - CPU, calibration, lane deck, whole bench
     - 149 s, 290 s, 457 s
     - 153 s, 232 s, 406 s
     - 136 s, 190 s, 372 s

Against the 1 ps run, the zero crossings of the sampler input (outp less outn) came 0.41 ps later
on average at 1.5 ps (0.74 ps at most) and 0.70 ps later at 2 ps (1.40 ps at most), and the eye's
width at its zero crossings grew by 0.57 ps and 1.07 ps. The strobe path's delay at dcc 64 and
dly 256 grew by 1.7 ps and 3.0 ps in the strobe calibration, and the dly code took that up, so the
CK rises in the lane sat within 0.5 ps of their places at 1 ps. The 1 ps lane deck run again with
``ngspice -b`` at 2 ps and its own codes put every CK edge 3.1 ps later and gave the same best-phase
eye as the whole 2 ps bench. So the step moves the eye and the strobe path, and the dly code, the
split and the eye at the CKB edges follow the calibration. The six dly codes of 1.5 ps moved the
split by 0.46 points (signoff/pending, dly-duty), and with it the CKB eye by 18 mV.

At 2 ps the eye width moved by one of its 1/64 UI bins, which is its resolution, and the width
agreement by 2.6 points. At 1.5 ps every judged figure of the cut-down copy moved by less than its
resolution, so the whole bench was run at 1.5 ps (``signoff sim signoff/tisdq.toml lane --corner
CORNER`` with the default step at 1.5 ps, schematic):

.. list-table:: Whole bench at 1.5 ps, with 1 ps in parentheses (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - codes found (gate, dcc, dly)
     - 13, 62, 157 (167)
     - 10, 80, 265 (271)
   * - bit errors, bits compared
     - 0, 256 (0, 256)
     - 0, 256 (0, 256)
   * - eye at the sampler input, best phase
     - 498.9 mV, 0.594 UI (502 mV, 0.578 UI)
     - 285.9 mV, 0.563 UI (287 mV, 0.563 UI)
   * - eye at the CK edges, at the CKB edges
     - 497 mV, 487 mV (498 mV, 469 mV)
     - 264 mV, 204 mV (264 mV, 190 mV)
   * - energy, IP supply
     - 0.170 pJ/bit (0.170 pJ/bit)
     - 0.138 pJ/bit (0.138 pJ/bit)
   * - model agreement, height and width
     - 1.13 %, 2.63 % (1.8 %, 5.4 %)
     - 13.57 %, 11.11 % (14.0 %, 11.1 %)
   * - CPU, whole bench on this machine
     - 956 s (1,291 s)
     - 954 s (1,025 s)
   * - CPU, calibration and lane deck
     - 147 s and 784 s (193 s and 1,082 s)
     - 166 s and 765 s (163 s and 845 s)

At ss every judged figure held within its resolution. At tt the eye width moved by one bin, as far
as its resolution, and the width agreement by 2.8 points with it, although the step took 26 % off
the tt bench and 7 % off the ss bench on this machine, whose load moved between the runs. At ff the lane deck stopped on "timestep too small, trouble with node iref" at
2.44 ns, and its rerun at 0.75 ps would have cost more than the 1 ps deck. The stop comes just
after the first handout of the even demux (wclke) and a DQS edge that rises at 0.26 V/ps at the
slice's dqs node. Run alone to 3 ns, the same ff deck stopped within 3 ps of the same time at
1.25 ps, with 16 fF on iref, and with the start level that the deck means for iref (Design
failures, below). Without KLU it found no operating point. It ran at 1 ps in 131 CPU s, and at
1.5 ps with trtol 1 in 164 CPU s, because the tighter truncation error laid down 4,096 points
against 3,263. So every deck stays at 1 ps. Earlier runs met the same stop at 2 ps at tt (20.3 ns
into the lane deck), and trapezoidal integration at 1.5 ps and 2 ps stopped the ff and tt lane
decks.

The bench therefore still misses its budget at ff in the CI run (1,331 CPU s against 1,300). The
attempts on it are these:

.. list-table:: Attempts on the lane's CPU budget
   :header-rows: 1
   :widths: 24 38 38

   * - Tried
     - Figure
     - Why it was not kept
   * - 2 ps in every deck
     - cut-down ss copy 372 against 457 CPU s, lane deck 190 against 290 CPU s
     - the ss eye width moved by one 1/64 UI bin and the width agreement by 2.6 points
   * - 1.5 ps in every deck
     - 956 (tt) and 954 (ss) against 1,291 and 1,025 CPU s at 1 ps on this machine
     - the tt eye width moved by one bin, and the ff lane deck stopped at 2.44 ns
   * - 1.25 ps, ff lane deck to 3 ns
     - stopped at 2.44 ns, as at 1.5 ps
     - no larger step runs the ff deck, and the ff corner is the one over budget

Model agreement
---------------

After its figures, the long-route lane runs the link model on its own bits
(benches/lib/lane_model.sh). A long channel deck and a long receiver deck run at the lane's
corner, and ``tisdq-model-bench replay`` feeds the lane's victim, neighbour and enable sources to
one lane of the model, with the same launch times, gaps and idle stretches. The model's eye at the
sampler input is framed against the lane's sent bits exactly as ``tisdq-meas frame`` frames the
transistor eye, and the bench prints:

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Meaning
   * - mdl_eye_height_mv, mdl_eye_width_ui
     - the model's eye at its own centre, classed by the sent bits over data UIs
   * - agree_eye_height_pct, agree_eye_width_pct
     - 100 × \|mdl - sch\| / sch against sch_eye_height_mv and sch_eye_width_ui
   * - agree_centre_ps
     - the model's eye centre less the transistor eye centre (positive when the model is late)
   * - mdl_eye_delay_ps, mdl_eye_correlation, mdl_eye_height_at_sch_centre_mv
     - the model's centre less half a UI from launch, its correlation, and its opening at the
       transistor eye's centre

Each eye centre is the time of bit 0's eye centre after its launch at the driver's input, less
half a UI (the ``delay_ps`` of the frame). The short route prints no agreement figure, because the
model's idle low stands for the drivers' high impedance only with the termination on. How the
model is built and the attempts that brought it into agreement are in the link model note
(sections Lane replay and Design failures).

.. list-table:: Model against transistor eye (long channel)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - transistor eye (schematic), best phase
     - 502.3 mV, 0.578 UI
     - 287.4 mV, 0.563 UI
     - 614.1 mV, 0.578 UI
   * - model eye, best phase
     - 493.3 mV, 0.609 UI
     - 247.1 mV, 0.625 UI
     - 604.1 mV, 0.625 UI
   * - agree_eye_height_pct
     - 1.80
     - 14.01
     - 1.63
   * - agree_eye_width_pct
     - 5.41
     - 11.11
     - 8.11
   * - agree_centre_ps
     - +1.30
     - -1.30
     - +1.30
   * - CPU of the channel and receiver decks
     - 19.6 s and 25.9 s
     - 12.7 s and 19.9 s
     - 22.9 s and 22.8 s

Every column comes from a whole run of the lane bench, ``signoff sim signoff/tisdq.toml lane
--corner CORNER``. A replay on a finished lane run, ``tools/bench-run CORNER RUNDIR bash
benches/lib/lane_model.sh --from LANE_RUNDIR``, gave the same ss figures from that run's folder.
The CPU times of the channel and receiver decks come from earlier runs. They were taken while
other jobs loaded the machine, and the same channel deck took from 16 to 26 s at tt.

Design failures met on the way
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - On the logic's codes the framing of every corner stopped with "time does not increase".
     - The lane deck's transient went out with seven digits, and two time points 0.1 fs apart at
       11.19 ns printed alike.
     - The bench writes its transients with ten digits.
   * - With the first measured model the logic found no codes for the lane at any corner.
     - Gating counted shifts from 0, while the measured strobe path returns a correct opening's
       word two periods late (logic note).
     - Gating counts from a locked base and retries 128 dly codes away, and so does framing.
   * - The far pad swung to 0.48 V instead of about 0.39 V.
     - The termination switch carried 35 ohm at these levels, so the leg was 77 ohm.
     - The switch was widened to 560 fins, and the leg is 48 ohm at tt.
   * - The slice's operating point did not converge.
     - Latches, counters and bias loops with no defined state from ngspice's own guess.
     - gmin of 1e-10 S and a nodeset of the bias rails from the DC run. At ff this is not enough,
       and the lane does not run there yet.
   * - A transient started with uic sat with no strobe for 4 ns.
     - 20 uA had to charge the gate load of every bias mirror from 0 V.
     - The operating point is used instead of uic.
   * - Transients stopped with "timestep too small" at a channel node or inside rxdqs.
     - Trapezoidal integration of the ladder, and the kit's FinFET model at a 2 ps maximum step.
     - Gear integration, a 1 ps maximum step, and a rerun at half the step when a run still stops.
   * - At tt rxdqs lost the first two preamble pulses after the static preamble, and at ss it
       passed no strobe.
     - Each side of the first-cut rxdqs was sliced against a fixed trip point, and a long static
       level or the smaller swing at ss moved each side away from it.
     - rxdqs now has a self-biased second stage that answers the difference of its inputs.
   * - Parts 0 and 2 of the tt lane compared every bit one place off (59 errors).
     - The bench took the DQ bit of the first CK edge from the mean data crossing delay, which pairs
       each launch edge with the first crossing at least 300 ps later. The path is about 460 ps, so
       some pairs took the previous edge's response, and the mean came out about 0.3 UI short.
     - The framing comes from ``tisdq-meas frame``: the delay from the correlation with the sent
       bits, and the bit of each CK rise from its place on the eye grid.
   * - Framing on the first CK rise put it 0.20 to 0.28 UI from its eye centre, near the 0.3 UI
       limit, while the rises in the data sat within 0.07 UI.
     - The first strobe edge after the static preamble reaches CK about 19 ps later than the
       edges of a running strobe (890 ps against 871 ps in the strobe calibration at tt).
     - The rises inside the data are framed and the first rise's bit is counted back from them.
   * - With the dcc code at 66 instead of 65, every lane part stopped at its first time point
       ("Transient op failed", trouble at node iref), and the step halving that follows a
       "timestep too small" ran each part three times for nothing.
     - ngspice's transient operating point with the bias rails as .nodeset converges or not with
       the codes alone. The same deck converged with them as .ic, the code-65 deck only with the
       .nodeset, and the strobe calibration only without either.
     - The bench's ngspice helper reruns a deck that finds no operating point with its .nodeset
       turned into .ic, and then without start levels, before it halves any step.
   * - Started from uic with the bias rails alone as .ic, the lane passed two CK edges and then
       held CK high for the rest of the run.
     - The current DACs inside dcc and dly and every block's own mirror gates started at 0 V, so
       the starved stages had no current. Initial conditions on the bias rails do not reach them.
     - The lane starts from its operating point, with the slice's bias rails as .nodeset.
   * - The first run of the slice's top cell put every CK rise 0.39 to 0.44 UI from its eye centre,
       and the strobe path from rxdqs to CK was about 118 ps slower than in the strobe calibration.
     - The deck placed the bench's bias block on the reference current beside the one inside the
       slice, so each mirrored 10 uA and every current-starved stage ran at half its current.
     - Decks that place the slice take the supplies and the reference current only
       (``slice_power``); the rises then sat within 0.04 UI of their centres.
   * - The gate-only deck found no operating point at ff ("trouble with node iref", then nan
       everywhere) with the gate rebuilt on a mirrored bias current.
     - The code and control sources carry only pA of gate leakage, and at ngspice's default
       abstol the Newton iteration fails on their branch currents.
     - The gate-only deck and the lane take abstol 1e-10, gmin 1e-10 and the bias rails as start
       levels.
   * - The last read lost the last nibble of one demux at tt and ss, so the lane compared 255 (tt)
       and 254 (ss) of its 256 bits.
     - The transient stopped two periods after the last read's tail. The last nibble leaves each
       demux on the third CK rise of the postamble, which came up to 0.05 ns (tt) and 0.16 ns (ss)
       after that stop. The first read handed out all 18 nibbles of both demuxes in the same runs,
       so gate and demux were not at fault.
     - The lane runs six periods past the last read's tail. gate and demux are unchanged.
   * - Run outside signoff, the gate-only deck found no operating point at ff from any of its
       three start modes.
     - The DC deck printed the bias rails with the run folder's default seven digits, and from
       those start levels the first time point did not converge. With the ten digits that
       signoff's .spiceinit sets, the same deck ran.
     - The DC deck sets ten digits itself.
   * - At a 2 ps maximum step the tt strobe calibration with both demuxes whole stopped at
       2.96 ns, and the tt lane deck at 20.3 ns, both on "timestep too small" at node iref with a
       2.5e-24 s step. The rerun at 1 ps then cost more than a 1 ps run from the start.
     - Not found. The strobe deck stops at the same time with 50 Newton iterations a point or
       with 20 fF on iref. The cut-down strobe calibration ran at 2 ps at tt and ff.
     - Every deck stays at a 1 ps maximum step.
   * - At 1.25 ps and 1.5 ps the ff lane deck stopped on "timestep too small" at node iref at
       2.44 ns, just after the first handout of the even demux, while tt and ss ran whole at
       1.5 ps.
     - Not found. The ff deck run alone to 3 ns stopped at the same time with 16 fF on iref and
       with its start level on iref, and ran at 1 ps.
     - Every deck stays at a 1 ps maximum step (Maximum step, above).
   * - ngspice warns that the lane's start level for xs.iref names no node, and drops it.
     - The slice's reference input is the top-level node iref, so the slice holds no node
       xs.iref.
     - Not made yet. The start level belongs on iref, and the change moves the lane's operating
       point, so it needs a run at every corner.
