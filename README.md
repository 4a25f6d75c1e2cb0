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

Every figure below names the run that made it and whether it comes from the schematic (transistors in ngspice,
no layout) or from the link model. Nothing analog is drawn on ASAP7, so no figure comes from an extracted layout.

Results are filled in from `signoff run` at the end of each landing; see signoff/pending for what is not yet met.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, sizes with their reasons |
| benches/ | command benches (lane, strobe) and unit testbenches for each block |
| src/ | C++ measurements, stimulus and loop tools |
| tools/ | channel ladder builder (Python with numpy and scikit-rf), corner runner, plot scripts |
| tests/ | known-answer tests; tests/cases holds inputs the project writes, tests/fixtures files from elsewhere |
| signoff/ | the sign-off configuration, the locked limits and the open-items list |
| doc/ | design review, block notes and plots |
