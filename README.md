# tisdq

tisdq is the read-data slice of an LPDDR-style memory controller PHY at 12 Gb/s per pin, designed at transistor
level on the ASAP7 predictive PDK (LVT FinFETs, 0.7 V ±5 %, −40 to 125 °C). One slice receives one DQ bit and
its read strobe, and a byte shares one strobe path among eight bits. The slice sets itself apart with a
closed-loop duty-cycle corrector: a current-starved buffer whose limit PMOS sets the rising edge and limit NMOS
the falling edge, driven by opposing codes from a chopped duty detector at the sampler clock pins.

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

### Lane

PRBS7 through the long channel with the termination on and both aggressors switching, two reads of
four seamless BL32 bursts separated by high impedance, in one ngspice run of the slice's top cell
(ip/top/slice.sp), from `signoff sim` of the lane bench at each corner on this landing's blocks
(schematic). The codes come from the bench's own calibration runs at its corner; the trims and dsk
sit at code 32. After the transistor run the bench runs the link model on exactly the lane's bits,
with the channel and receiver measured at the same corner, and compares the two eyes.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| bit errors / bits compared | 0, at least 254 | 0 / 256 | 0 / 256 | 0 / 256 |
| eye height at the sampler input | at least 60 mV at ss | 512 mV | 299 mV | 571 mV |
| eye width at the sampler input | at least 0.40 UI at ss | 0.58 UI | 0.56 UI | 0.59 UI |
| eye at the CK / CKB edges | | 510 / 469 mV | 276 / 234 mV | 568 / 616 mV |
| receive-side energy | at most 0.8 pJ/bit at tt | 0.163 pJ/bit (1.95 mW) | 0.141 pJ/bit | 0.194 pJ/bit |
| model eye against the transistor eye, height | at most 20 % | 3.0 % | 13.0 % | 5.8 % |
| model eye against the transistor eye, width | at most 20 % | 5.4 % | 11.1 % | 2.6 % |
| model eye centre against the transistor eye's (goal) | | +2.6 ps | -1.3 ps | +2.6 ps |
| sampling split at the sampler pins | | 51.71 % | 51.87 % | 50.38 % |
| CK or CKB rise from its eye centre, worst | | 0.071 UI | 0.095 UI | 0.042 UI |
| termination power (victim) | reported | 1.02 mW | 0.58 mW | 1.56 mW |
| DRAM driver power (five drivers) | reported | 14.6 mW | 10.0 mW | 20.2 mW |

The codes (gate, dcc, dly) are 11, 62 and 343 at tt, 11, 72 and 264 at ss and 11, 58 and 264 at ff.
The model heights are 496, 260 and 538 mV; at ss the model's ones after zeros read lower than the
transistors' at the receiver output, and the lane does not probe the far pad, so the share of the
channel and the receiver in that difference is not known (model note). The split sits up to 2
points high in the lane because its dcc table is taken at dly code 256 and dsk code 32 in a
separate run (signoff/pending, dly-duty); the duty rows themselves belong to the strobe bench.
doc/plots/lane_eye_ss.png draws the eye of an ss run at the sampler input before this landing's
dsk, folded over the first read's 128 data UIs by `tools/plots/lane_eye.sh` (312.8 mV and 0.61 UI
as folded, against 297 mV and 0.56 UI for the eye classed by the sent bits, which is the row's
figure).

### Duty correction

The strobe bench closes the duty loop on the transistor strobe path, with the long DQS channel's own
waveforms at the pads, and it is the `strobe` bench of the configuration. The split is taken at the
sampler clock pins over input duties of 40 to 60 % with the detector comparator nominal and at ±3σ
(schematic, `signoff sim` of the strobe bench at each corner on this landing's blocks):

| Corner | dcc code at 40 / 45 / 50 / 55 / 60 % (nominal) | split at the sampler pins | inputs corrected | loop failures |
|---|---|---|---|---|
| tt | 98 / 82 / 64 / 46 / 28 | 49.55 to 50.43 % | 5 | 0 |
| ss | 112 / 92 / 72 / 50 / 30 | 49.50 to 50.29 % | 5 | 0 |
| ff | 98 / 78 / 60 / 42 / 26 | 49.69 to 50.22 % | 5 | 0 |

The specification asks for 48 to 52 %. doc/plots/duty_loop.png shows the two chop-phase codes at 40 %
input at tt with the detector at +3σ.

### Blocks

| Block | Figure | tt | ss | ff | Run |
|---|---|---|---|---|---|
| drv40 | output resistance up / down at 0.35 V (ohm) | 40.7 / 40.6 | 60.0 / 55.6 | 28.6 / 30.1 | benches/unit/drv40_tb.sp |
| term | termination leg at 0.4 V (ohm) | 48.1 | 60.1 | 37.9 | benches/unit/term_tb.sp |
| rxamp | long-mode gain / -3 dB bandwidth (GHz), two sampler inputs a side | 3.71 / 14.8 | 3.01 / 12.4 | 4.14 / 17.8 | benches/unit/rxamp_tb.sp |
| rxdqs | long channel, channel's / rxdqs's share of the duty change for 40, 50, 60 % (points) | -4.20 / -0.53, -1.00 / -0.04, +2.13 / +0.41 | -4.56 / +0.01, -0.92 / +0.46, +2.62 / +0.86 | -4.22 / -0.71, -1.21 / -0.26, +1.78 / +0.20 | benches/unit/rxdqs_duty.sh CORNER long |
| rxdqs | long-mode first-stage gain / change at 14 GHz (dB) | 1.24 / -1.67 | 0.81 / -1.17 | 1.59 / -1.92 | benches/unit/rxdqs_bw_tb.sp |
| gate | fine delay range / largest step (ps) | 1784 / 60.0 | 1825 / 70.5 | 1754 / 59.1 | benches/unit/gate_delay_tb.sp |
| dcc | duty at codes 0 / 64 / 127 with a 50 % input (%) | 25.0 / 50.7 / 77.2 | 27.0 / 49.7 / 73.2 | 24.6 / 50.4 / 76.8 | benches/unit/dcc_tb.sp |
| dcc | codes losing the pulse with a 32 % / 68 % input | 0-10 / 116-127 | 0-11 / 117-127 | 0-9 / 119-127 | benches/unit/dcc_ends_tb.sp |
| dly | range / largest step (ps), all 512 codes at one period a code | 155.1 / 4.93 | 176.3 / 13.96 | 153.8 / 0.96 | delay bench (signoff sim, this landing) |
| dsk | range / largest step (ps), all 64 codes at one period a code | 60.5 / 1.04 | 75.0 / 1.34 | 51.3 / 0.88 | delay bench (signoff sim, this landing) |
| dsk | duty change over its code (%) | 0.10 | 0.45 | 0.09 | delay bench (signoff sim, this landing) |
| dsk | range / largest step (ps), three periods a code | 60.5 / 1.05 | 75.1 / 1.31 | 51.3 / 0.88 | benches/unit/dsk_tb.sp |
| sampler | trim range at code 0 / 63, unit bench (mV) | -102.8 / +103.0 | -84.8 / +84.9 | -125.8 / +126.0 | benches/unit/sampler_tb.sp |
| demux | bit errors in 80 bits / latest d change after the ck rise (ps) | 0 / 83.4 | 0 / 82.4 | 0 / 74.0 | benches/unit/demux_tb.sp, benches/unit/demux_window_tb.sp |
| ckgen | CK to CKB crossing skew, rise / fall (ps) | 0.15 / 0.06 | 0.13 / -0.07 | 0.14 / 0.08 | benches/unit/ckgen_tb.sp |
| ckgen | largest CK to CKB skew, nominal and mismatch seeds 1 to 8 (ps), row ckgen_skew | 0.32 | 0.36 | 0.29 | delay bench (signoff sim, this landing) |

Each block's note in doc/notes gives its design, its sizes and its figures in full. Every figure in
this table comes from the schematic, one unit run a corner (`tools/spice-run CORNER DECK RUNDIR`).

### Offset

The offset bench places 16 copies of pad, termination, receiver and both samplers, each with the
project's own fixed-seed mismatch (seeds 1 to 16, `tisdq-mismatch`: every device's threshold offset
from a hash of the seed and its path below the slice's top cell, sigma 15 mV over the root of its fin
count; signoff draws none on ASAP7). The trim is a successive-approximation search with cal on, one
code bit a strobe period, on both samplers together (schematic, `signoff sim` of the offset bench):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| largest offset after trim (mV) | at most 10 | 2.40 | 3.16 | 3.06 |
| seeds trimmed | at least 16 | 16 | 16 | 16 |
| largest offset before trim (mV) | | 36.5 | 38.6 | 35.0 |
| sigma before trim (mV) | | 12.6 | 13.6 | 12.3 |
| trim step with the receiver in place (mV) | | 2.94 | 2.71 | 2.94 |

### Link model

The model bench measures the channels (rising and falling responses of the victim and of each
neighbour), the receiver's large-signal transfer with both samplers clocked, and dsk on the
transistors at its corner, trains a byte with the Verilated logic on the link model, and reads
through the short channel (`signoff sim` of the model bench on this landing's blocks; figures from
the model):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| short channel, errors / bits | 0, at least 100,000 | 0 / 102,400 | 0 / 102,400 | 0 / 102,400 |
| short channel eye width | at least 0.50 UI | 0.75 UI | 0.70 UI | 0.67 UI |
| residual skew after training, on read seeds the deskew step never reads | at most 3 ps | 5.94 ps | 1.42 ps | 5.98 ps |
| the same on the deskew step's own seeds (not a row) | | 0.85 ps | 0.90 ps | 1.02 ps |
| largest injected skew trained out | at least 20 ps | 20 ps | 15 ps | 20 ps |
| eye width at an estimated 1e-12 (0.5 ps rms jitter, 1 mV rms noise) | at least 0.30 UI at tt | 0.50 UI | 0.23 UI | 0.52 UI |
| training time | at most 20 us | 17.7 us | 16.9 us | 18.2 us |

The residual skew of lanes 0 and 7 follows the data on their outer neighbours, which the deskew step
cannot follow (see the model note). Some of the model's parameters are still nominal rather than
measured (signoff/pending, model). The model runs about 130,000 bit slots a CPU second over a
training. doc/plots/training.png traces the codes of a training from reset and doc/plots/bathtub.png
the estimated error rate of the narrowest sampler against its sampling shift, both at tt from the
model step run again on the block runs of one model bench run.

### Logic

The logic bench closes the Verilated logic's loops around the behavioural slice (nominal parameters)
over 28 cases, 3 of which cannot calibrate and must end in their reported failure, with 0 failures.
The reset test in Icarus checks 346 output bits after reset and finds none unknown (`signoff sim`
of the logic and reset benches for this landing).

### Bench CPU time

Every corner bench prints `cpu_s`, the CPU seconds of its ngspice runs and tools, and `make test`
lists them after `signoff run` (tools/cpu-table), together with the CPU of the whole `signoff run`.
The table below is that list from `.ci/run` on a clean clone of commit fe00c3b (8 cores, every bench
and corner side by side).

| Bench | Budget (CPU s a corner) | tt | ss | ff |
|---|---|---|---|---|
| lane | 1,500 | 2,269 (485 calibration, 1,749 lane deck) | 2,147 (446, 1,663) | 2,526 (538, 1,947) |
| delay | 1,000 | 1,116 (937 dly) | 1,058 (895 dly) | 1,192 (996 dly) |
| strobe | 600 | 462 | 451 | 731 |
| model | 150 | 124 | 140 | 117 |
| offset | 200 | 186 | 201 | 182 |
| logic, reset | 50 | 9 (logic), 0 (reset) | | |
| fault reruns | | model 119, offset 169, logic 3 | model 109, offset 161 | model 123, offset 175 |

The whole `signoff run` took 13,774 CPU s of user time and 50 s of system time (3,324 s of wall
time), against 14,000, and its bench runs add up to 13,771 CPU s. The same benches added up to
13,481 CPU s in the clean-clone run of commit 39ce0c4, so the run sits within about 2 % of the
limit. The lane is over its budget at every corner and holds about 1,260 BSIM-CMG instances against
the 1,000 planned, because dly still has 280 devices (signoff/pending, dly-lean and lane-cpu). At ff
the strobe bench runs its detector, pad and table decks again after the kit's model loses
convergence, at half the step or from other start levels (signoff/pending, strobe-cpu).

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
