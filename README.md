# tisdq

tisdq is the read-data slice of an LPDDR-style memory controller PHY at 12 Gb/s per pin, designed at transistor
level on the ASAP7 predictive PDK (LVT FinFETs, 0.7 V ±5 %, −40 to 125 °C). One slice receives one DQ bit and
its read strobe, and a byte shares one strobe path among eight bits. The slice sets itself apart with a
closed-loop duty-cycle corrector: thirteen current-starved stages whose limit PMOS set the rising edge and limit
NMOS the falling edge, driven by opposing codes from a chopped duty detector at the sampler clock pins.
Every bias in the slice comes from one reference current, iref, of 20 µA times 1/rspread, because it
is a bandgap voltage over a resistor of the IP, and every bench drives iref with that current.

```
 DRAM side (bench)               channel (RLGC ladders)        controller side (the IP)
 PRBS - drv40 - pad == aggressor A ======================= pad - term - rxamp (load)
 PRBS - drv40 - pad == victim DQ ========================== pad - term - rxamp --+-- sampler (CK)  - demux
 PRBS - drv40 - pad == aggressor B ======================= pad - term - rxamp    +-- sampler (CKB) - demux
 DQS  - drv40 x2 - pads == DQS_t / DQS_c ================= pads - term - rxdqs - gate - dcc - dly - dist - dsk - ckgen
                                                   dutydet on CK and CKB at the sampler clock pins
```

## Quick start

Two commands do all set-up on a fresh machine (as root, with the ASAP7 PDK under `PDK_ROOT`):

| Command | What it does |
|---|---|
| `make setup lane` | installs gnuplot and scikit-rf, builds the C++ tools and the channel ladders, and runs the lane at typical, printing its results |
| `make setup test` | installs, builds everything from source, runs the unit tests and then `signoff run` on every configuration in signoff/ |

`signoff` is a tool the project needs; it must be on the PATH (it is on the project's machines). It judges every
row of the specification from the project's benches. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the open-items list signoff/pending, which CI prints.

## Results

Every figure below names the run that made it and whether it comes from the schematic (transistors in
ngspice, without layout) or from the link model. Nothing analog is drawn on ASAP7, so no figure comes
from an extracted layout. Figures from the link model say so.
Rows that are not met are listed with their reasons in signoff/pending, which `make test` and CI print.
The strobe, delay and offset benches gave exactly the same figures in the clean-clone CI runs of
commits 8f78dd6 and 484a2be, so their sections quote the first.

### Lane

PRBS7 through the long channel with the termination on and both aggressors switching, two reads of
four seamless BL32 bursts separated by high impedance, in one ngspice run of the slice's top cell
(ip/top/slice.sp), from the lane bench at each corner in the clean-clone CI run of commit 484a2be
(schematic). Every code comes from the logic: the bench runs the model's block runs and parameter
decks at its corner, trains the Verilated logic on the link model, and runs the transistors at the
gate, dcc, dly, dsk and trim codes found, with en placed by the model's lead on the static preamble
and the bits compared from the first bit that the model gives each sampler. After the transistor
run the bench runs the link model on exactly the lane's bits and compares the two eyes.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| bit errors / bits compared | 0, at least 254 | 0 / 256 | 0 / 256 | 0 / 256 |
| eye height at the sampler input | at least 60 mV at ss | 506 mV | 280 mV | 620 mV |
| eye width at the sampler input | at least 0.40 UI at ss | 0.58 UI | 0.56 UI | 0.58 UI |
| eye at the CK / CKB edges | | 464 / 398 mV | 250 / 303 mV | 591 / 498 mV |
| receive-side energy | at most 0.8 pJ/bit at tt | 0.183 pJ/bit (2.19 mW) | 0.149 pJ/bit | 0.237 pJ/bit |
| model eye against the transistor eye, height | at most 20 % | 2.6 % | 11.6 % | 2.5 % |
| model eye against the transistor eye, width | at most 20 % | 5.4 % | 11.1 % | 8.1 % |
| model eye centre against the transistor eye's (goal) | | +1.3 ps | -1.3 ps | +1.3 ps |
| first bit of CK / CKB, transistors and model | | -3 / -2, the same | -2 / -1, the same | -5 / -4, the same |
| CK or CKB rise from its eye centre, worst | | 0.155 UI early | 0.134 UI early | 0.157 UI early |
| sampling split at the sampler pins | | 50.68 % | 54.92 % | 51.09 % |
| termination power (victim) | reported | 1.02 mW | 0.58 mW | 1.56 mW |
| DRAM driver power (five drivers) | reported | 14.6 mW | 10.0 mW | 20.2 mW |

The codes (gate, dcc, dly, dsk, trims) are 7, 63, 395, 31, 31 and 32 at tt, 5, 76, 240, 31, 31 and
31 at ss and 9, 58, 92, 27, 31 and 31 at ff. The model's flip codes at dsk 32 and dcc 64 are 265
and 259 (tt), 134 and 364, 155 and 389 (ss) and 294 and 281 (ff), so at tt and ff the untrained
CK sits near a data edge and the logic retries gating and framing 128 dly codes away. Every CK and
CKB rise lands 0.13 to 0.16 UI before its eye centre, about 12 ps, where the model centres it, and
at ss the split reads 54.92 % at the model's dcc code (signoff/pending, lane-origin and
lane-split). The lane's samplers have no mismatch draw, so their trims sit at 31 and 32.
doc/plots/lane_eye_ss.png draws the eye of the ss lane at the sampler input in the same CI run,
folded over the first read's 128 data UIs by `tools/plots/lane_eye.sh` (`make plots`; 300.5 mV
and 0.61 UI as folded, against 280 mV and 0.56 UI for the eye classed by the sent bits, which is
the row's figure).

### Duty correction

The strobe bench closes the duty loop on the transistor strobe path and then checks it on the real
DQS path. The loop runs the logic's duty step over the whole dcc code, 0 to 127, where the
thirteen-stage dcc keeps its pulse at tt, ss and ff. For each check pair of an input duty and a dly
code, one BL16 read burst runs from an idle bus through two DRAM drivers, the long DQS channel, pads
and termination, with the detector clocked and chopping and the samplers and demux clock inputs as
loads, at the dcc code that the loop found at that dly code. The split is taken at the sampler clock
pins over each of the 8 data periods after the 4-period static and 4-period toggling preambles
(schematic, the strobe bench in the clean-clone CI run of commit 8f78dd6):

| Input duty, dly code | tt: code, split (%) | ss: code, split (%) | ff: code, split (%) |
|---|---|---|---|
| 40 %, 0 | 92, 49.03 to 49.47 | 100, 48.31 to 49.64 | 94, 49.45 to 49.85 |
| 45 %, 511 | 78, 49.34 to 49.93 | 90, 48.68 to 50.75 | 76, 49.20 to 49.74 |
| 50 %, 256 | 60, 49.30 to 49.91 | 76, 48.12 to 49.68 | 58, 49.64 to 50.79 |
| 55 %, 0 | 44, 49.23 to 49.82 | 52, 47.60 to 49.34 | 36, 48.77 to 49.77 |
| 60 %, 511 | 28, 48.81 to 49.76 | 40, 46.79 to 49.46 | 20, 49.17 to 49.97 |
| inputs corrected (every comparator) | 5 | 5 | 5 |

The specification asks for 48 to 52 % with at least 5 input duties corrected. Both are met at tt
and ff, and the upper limit and the count at ss. At ss the first data periods read low and the
split climbs by 1.3 to 2.7 points over a burst, because the long channel's tail still moves the
pad duty after the toggling preamble and the path behind dcc has a gain of 1.7 there. The lowest
split, 46.79 % in the first data period at 60 % input and dly 511, stands in signoff/pending
(duty_min) with its cause, together with the slow crossing at −40 °C, where the same first-period
miss occurs. doc/plots/duty_loop.png shows the two chop-phase codes of the loop at 40 % input and
dly 0 at tt with the detector at +3 sigma, drawn by tools/plots/duty_loop.gp (as `make plots` does)
from the strobe run at tt of the clean-clone CI run of commit 8f78dd6.

The codes are found in training and held. They do not follow temperature or supply, so run
training again after either has moved.

### Blocks

| Block | Figure | tt | ss | ff | Run |
|---|---|---|---|---|---|
| drv40 | output resistance up / down at 0.35 V (ohm) | 40.7 / 40.6 | 60.0 / 55.6 | 28.6 / 30.1 | benches/unit/drv40_tb.sp |
| term | termination leg at 0.4 V (ohm) | 48.1 | 60.1 | 37.9 | benches/unit/term_tb.sp |
| rxamp | long-mode gain / -3 dB bandwidth (GHz), two sampler inputs a side | 3.67 / 13.8 | 2.90 / 11.5 | 4.38 / 16.7 | benches/unit/rxamp_tb.sp |
| rxamp | long-mode output common mode, held by feedback to 0.63 vdd (V) | 0.440 | 0.418 | 0.462 | benches/unit/rxamp_tb.sp |
| rxdqs | long channel, channel's / rxdqs's share of the duty change for 40, 50, 60 % (points) | -4.20 / +2.59, -1.00 / +0.23, +2.12 / -2.08 | -4.56 / +4.07, -0.92 / +0.75, +2.62 / -2.64 | -4.22 / +1.63, -1.21 / +0.16, +1.78 / -1.23 | benches/unit/rxdqs_duty.sh CORNER long |
| rxdqs | long-mode first-stage gain at 1 GHz / change at 14 GHz (dB), degenerated pair | 0.60 / +3.88 | 0.49 / +2.46 | 0.70 / +4.56 | benches/unit/rxdqs_bw_tb.sp |
| gate | fine delay range / largest step (ps) | 1784 / 60.0 | 2160 / 79.2 | 1424 / 47.4 | benches/unit/gate_delay_tb.sp |
| dcc | range over its code, 32 % and 68 % inputs (%) | 43.4 (-20.1 to +23.3) | 42.2 (-20.4 to +21.9) | 39.4 (-18.8 to +20.6) | benches/unit/dcc_ends_tb.sp |
| dcc | codes losing the pulse with a 32 % / 68 % input | none / none | none / none | none / none | benches/unit/dcc_ends_tb.sp |
| dly | range (ps), all 512 codes read settled | 138.8 | 182.8 | 111.1 | delay bench (CI run) |
| dly | largest step, rising / falling edge (ps) | 0.53 / 1.03 | 3.52 / 3.53 | 0.78 / 1.53 | delay bench (CI run) |
| dly | steps back, rising / falling edge | 3 / 5 | 2 / 2 | 3 / 7 | delay bench (CI run) |
| dly | settling error / duty change over every code (ps, %) | 0.48 / 1.95 | 1.03 / 4.93 | 0.47 / 1.84 | delay bench (CI run) |
| dsk | range / largest rising step (ps), all 64 codes read settled | 63.4 / 1.06 | 83.4 / 1.38 | 50.7 / 0.84 | delay bench (CI run) |
| dsk | duty change over its code (%) | 0.15 | 0.58 | 0.19 | delay bench (CI run) |
| dsk | range / largest step (ps), three periods a code | 63.4 / 1.05 | 83.4 / 1.39 | 50.7 / 0.84 | benches/unit/dsk_tb.sp |
| sampler | trim range (codes 0 and 63) / mean trim step, unit bench (mV) | +-90.25 / 2.87 | +-87.24 / 2.77 | +-92.25 / 2.93 | benches/unit/sampler_tb.sp |
| demux | bit errors in 80 bits / latest d change after the ck rise (ps) | 0 / 83.7 | 0 / 82.8 | 0 / 84.2 | benches/unit/demux_tb.sp, benches/unit/demux_window_tb.sp |
| ckgen | CK to CKB crossing skew, rise / fall (ps) | 0.15 / 0.06 | 0.13 / -0.07 | 0.14 / 0.08 | benches/unit/ckgen_tb.sp |
| ckgen | largest CK to CKB skew into both samplers and demuxes, nominal and mismatch seeds 1 to 8 (ps), row ckgen_skew | 0.38 | 0.43 | 0.32 | delay bench (CI run) |

Each block's note in doc/notes gives its design, its sizes and its figures in full. Every figure in
this table comes from the schematic: a unit run a corner (`tools/spice-run CORNER DECK RUNDIR`), or
the delay bench in the clean-clone CI run of commit 8f78dd6 (CI run). The delay bench reads each code
settled: it stops the strobe while the code changes, as the logic does, and measures the second
period after the change.

### Offset

The offset bench places 16 copies of pad, termination, receiver and both samplers, each with the
project's own fixed-seed mismatch (seeds 1 to 16, `tisdq-mismatch`: every device's threshold offset
from a hash of the seed and its path below the slice's top cell, sigma 15 mV over the root of its fin
count; signoff draws none on ASAP7). The trim is the logic's own search (rtl/offset_trim.sv): six
successive-approximation decisions from code 32 and a seventh that checks the ends, one decision a
strobe period with cal on, on both samplers together. The bench runs the same search in bench
elements, and the known-answer test offset_trim_logic_and_bench_agree checks the two decision by
decision (schematic, the offset bench in the clean-clone CI run of commit 8f78dd6):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| largest offset after trim (mV) | at most 10 | 2.70 | 4.49 | 3.06 |
| seeds trimmed | at least 16 | 16 | 16 | 16 |
| largest offset before trim, computed (mV) | | 41.1 | 42.5 | 40.2 |
| sigma before trim, computed (mV) | | 14.0 | 14.9 | 14.2 |
| trim step with the receiver in place (mV) | | 2.61 | 2.79 | 2.59 |

The before-trim figures are computed from each sampler's final code and the measured trim step, not
simulated at code 32, because a run at mid code would add about 40 % to the bench.

### Link model

The model bench measures every parameter of the link model on the transistors at its corner: the
channels (rising and falling responses of the victim and of each neighbour), the receiver's
large-signal transfer with both samplers clocked, the DQ and DQS flight from the DRAM, the strobe
path from the pads to the sampler clock pins at three dcc codes, dly and dsk at sparse codes read
settled, the gate's delay and step, the sampler's offset, trim step and aperture, and the duty
detector. It then trains a byte with the Verilated logic on the link model, each line carrying
PRBS7 from a seed of its own, with 0.5 ps rms random jitter on data and strobe and 1 mV rms
noise at the samplers, and reads through the short channel (the model bench in the clean-clone CI
run of commit 484a2be; figures from the model):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| short channel, errors / bits | 0, at least 100,000 | 0 / 102,400 | 0 / 102,400 | 0 / 102,400 |
| short channel eye width | at least 0.50 UI | 0.69 UI | 0.66 UI | 0.63 UI |
| residual skew after training, 1,024 bits a lane on seeds that training never compared | at most 3 ps | 9.56 ps | 6.59 ps | 6.88 ps |
| the same on the deskew step's own seeds (not a row) | | 2.40 ps | 2.73 ps | 1.91 ps |
| largest injected skew trained out | at least 20 ps | 20 ps | 10 ps | 10 ps |
| eye width at an estimated 1e-12 (0.71 ps rms relative jitter, 1 mV rms noise) | at least 0.30 UI at tt | 0.39 UI | 0.11 UI | 0.44 UI |
| training time | at most 20 us | 17.3 us | 17.8 us | 16.9 us |

With a seed a line, each lane's eye centre moves by several ps with the data it is read on, and
deskew centres each lane on the data it trains with, so the residual on other data misses its
limit (model note). The strobe path is 3.7 to 4.8 UI longer than the DQ path at dly 0, so
gating counts the word's shifts from a base that it finds, and a CK rise on a data edge at the
starting code makes gating and framing retry 128 dly codes away (logic note). doc/plots/training.png
traces the codes of a training from reset and doc/plots/bathtub.png the estimated error rate of the
narrowest sampler against its sampling shift, both drawn by their scripts in tools/plots (as
`make plots` does) from the model bench at tt in the clean-clone CI run of commit 484a2be.

### Logic

The logic bench closes the Verilated logic's loops around the behavioural slice (nominal parameters)
over 37 cases, 4 of which cannot calibrate and must end in their reported failure, with 0 failures.
The cases include 40 % and 60 % strobe duty with every lane at +20 ps, at -20 ps and in both
alternating patterns, and a duty time-out followed by host writes of dcc, dly and dsk that must
hold. The reset test in Icarus checks 346 output bits after reset and finds none unknown
(the logic and reset benches in the clean-clone CI run of commit 484a2be).

### Bench CPU time

Every corner bench prints `cpu_s`, the CPU seconds of its ngspice runs and tools, and `make test`
lists them after `signoff run` (tools/cpu-table), together with the CPU of the whole `signoff run`.
The table below is that list from `.ci/run` on a clean clone of commit 484a2be, whose figures are
quoted above (8 cores, every bench and corner side by side).

| Bench | Budget (CPU s a corner) | tt | ss | ff |
|---|---|---|---|---|
| lane | 1,300 | 1,637 (183 blocks and training, 1,453 lane deck) | 1,470 (177, 1,292) | 1,578 (370, 1,207) |
| delay | 900 | 1,814 | 1,825 | 1,806 |
| strobe | 500 | 745 | 731 | 798 |
| model | 150 | 201 | 201 | 395 |
| offset | 200 | 143 | 145 | 145 |
| logic, reset | 50 | 9 (logic), 0 (reset) | | |
| fault reruns | | model 149, offset 105, logic 3 | model 132, offset 103 | model 256, offset 109 |

The whole `signoff run` took 14,501 CPU s of user time and 34 s of system time (2,703 s of wall
time), against 12,000, and its bench runs add up to 14,498 CPU s. The delay and strobe benches,
whose decks did not change, took 33 % and 34 % more CPU than in the clean-clone CI run of commit
8f78dd6 (1,329 to 1,404 and 533 to 593 CPU s then), so the machine ran slower in this run by
about a third. In the clean-clone CI run of commit 25cfb6d, with the same benches and figures, the
whole `signoff run` took 11,675 CPU s of user time (2,459 s of wall time), and the lane bench 1,268,
1,172 and 1,517 CPU s, the model bench 170, 151 and 311, the delay bench 1,414 to 1,446 and the
strobe bench 498 to 539. The delay bench is over its budget at every corner, because it reads every code
settled on its second period after a stopped strobe (signoff/pending, delay-cpu), and so is the
strobe bench, which reads five bursts on the real DQS path (strobe-cpu). The model bench runs its
parameter decks, and at ff its sampler deck runs again at 1 ps (model-cpu). The lane bench runs the
same decks and a lane deck of about 1,354 BSIM-CMG instances against the 1,000 planned (lane-cpu).

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, sizes with their reasons |
| benches/ | command benches (lane, delay, offset, model, logic, reset, strobe) and unit testbenches for each block |
| rtl/ | SystemVerilog logic, one module a file |
| ip/top/ | the slice's top cell, included by the benches |
| src/ | C++ measurements, stimulus and loop tools |
| tools/ | channel ladder builder (Python with numpy and scikit-rf), corner runner, plot scripts, the bench CPU table of a sign-off run (cpu-table) |
| tests/ | known-answer tests; tests/cases holds inputs the project writes, tests/fixtures files from elsewhere |
| signoff/ | the sign-off configuration, the locked limits and the open-items list |
| doc/ | design review, block notes and plots |
