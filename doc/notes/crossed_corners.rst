Crossed corners
===============

Sign-off runs every bench at the three locked corners, in which process, supply, temperature and the
spread of the ideal resistors and capacitors move together. The specification's ranges (0.7 V ±5 %,
−40 to 125 °C, ±20 % on every resistor and capacitor) also allow corners in which they move apart.
Six of these crossings are defined in tools/lib/corner.sh beside the locked corners, and each
block's shortest unit testbench is run once at each of them, outside sign-off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (°C)
     - rspread and cspread
     - Nearest locked corner
   * - ss_cold
     - SS
     - 0.665
     - −40
     - 1.2
     - ss
   * - ff_hot
     - FF
     - 0.665
     - 125
     - 0.8
     - ff
   * - tt_rc_low
     - TT
     - 0.70
     - 25
     - 0.8
     - tt
   * - tt_rc_high
     - TT
     - 0.70
     - 25
     - 1.2
     - tt
   * - ss_rc
     - SS
     - 0.665
     - 125
     - 0.8
     - ss
   * - ff_rc
     - FF
     - 0.735
     - −40
     - 1.2
     - ff

The nearest locked corner is the one with the same process. For ff_hot it differs in supply and
temperature, and ss differs in process and passives instead, so ff is taken because the process moves
the blocks most.

Running the crossings
---------------------

You run every crossing with::

    make crossed RUN=build/crossed

The target first checks that every cell in the configuration's list is placed in at least one of
its decks, and stops if one is not. It then runs ``tools/crossed-run RUN DECK ...``, which runs each
deck at each crossing through ``tools/spice-run``, one ngspice at a time, and writes
``RUN/crossed.txt`` with a line a deck and corner: the deck, the corner, ``ok`` or ``failed``, and
every ``name = value`` figure the deck printed, followed by any failed measurement as
``name:failed``. ``failed`` means that ngspice stopped, that the deck quit on one of its own
checks, or that the run log holds an error. Setting ``CORNERS`` runs other corners of
tools/lib/corner.sh in the same way, for example ``CORNERS="tt ss ff"`` for the locked corners.

The decks are the shortest unit testbench of each block, chosen by their CPU time at tt. The times
come from the blocks' notes and earlier run logs at tt, except those of sampler_tb and dutydet_tb,
which were taken from their runs at the crossings on a loaded machine.

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks placed
     - CPU time at tt (s)
   * - drv40_tb
     - drv40, pad
     - below 1
   * - term_tb
     - term
     - below 1
   * - rxdqs_tb
     - rxdqs, bias
     - 3
   * - ckgen_tb
     - ckgen
     - 4
   * - rxamp_tb
     - rxamp, pad, term, bias
     - 17
   * - sampler_tb
     - sampler, bias
     - about 160 to 200
   * - dutydet_tb
     - dutydet
     - about 35
   * - gate_delay_tb
     - gate (its fine delay, gate_fine), bias
     - 55 to 110
   * - dsk_tb
     - dsk, dist
     - 101
   * - demux_tb
     - demux, sampler
     - 158
   * - dcc_ends_tb
     - dcc, bias
     - 221
   * - dly_tb
     - dly, bias
     - 332

pad is covered by drv40_tb (and rxamp_tb), bias by rxdqs_tb and five other decks, and dist by
dsk_tb alone, where it drives dsk with its seven idle loads. dcc_ends_tb stands in for dcc_tb, which
takes 1,015 CPU s at tt. gate_delay_tb places only the fine delay of the gate, so the gate's
opening, closing and glitch checks (gate_tb) are not run at the crossings.

Pass criteria
-------------

A deck fails when it stops, when it quits on one of its own checks, when a measurement fails, or
when a figure leaves the limit below. The limits are the specification's rows where the deck
measures one and otherwise the ranges that each block's note gives. Where a note gives figures but
no range, the deck passes when the block works and the crossing is compared with the nearest locked
corner.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figures
     - Limit
   * - drv40_tb
     - pull-up / pull-down resistance at 0.35 V
     - none, compared with the locked corners (28.6 to 60.0 ohm)
   * - term_tb
     - termination leg at 0.4 V
     - none, compared with the locked corners (37.9 to 60.1 ohm)
   * - rxdqs_tb
     - output duty with a 50 % input, delay
     - none, compared with the locked corners
   * - ckgen_tb
     - CK to CKB crossing skew, rise and fall
     - below 0.5 ps in size
   * - rxamp_tb
     - long-mode gain and bandwidth, output common mode over the input sweep, offset sigma, worst bit
     - common mode 0.40 to 0.47 V (to two decimals), offset sigma at most 5 mV
   * - sampler_tb
     - wrong decisions, trip points at codes 0 and 63, steps, steps that do not rise
     - no wrong decision, no step that does not rise
   * - dutydet_tb
     - decision with CK at 49 %, filtered CK and CKB
     - up high, filtered CK below filtered CKB
   * - gate_delay_tb
     - range, steps, effect of a code change before en
     - range at least 1333 ps, steps at most 83.3 ps, the deck's own check of the code change
   * - dsk_tb
     - range, steps, steps that do not rise, duty change
     - range at least 48 ps, steps at most 1.5 ps, none that does not rise, duty change at most 0.5 %
   * - demux_tb
     - bit errors even / odd, operating point and reset errors, timing
     - no error
   * - dcc_ends_tb
     - codes that lose the pulse with the 32 % / 68 % input, duty at code 127 from the 32 % input and at code 0 from the 68 % input
     - a full-swing output at every code, which the locked corners do not meet either
   * - dly_tb
     - range, steps, steps that do not rise
     - range at least 90 ps, steps at most 2 ps, none that does not rise

Results
-------

Every figure below comes from the schematic (ngspice on the SPICE netlists in ip/), one run of
``tools/crossed-run RUNDIR DECK`` a deck and corner with the wire factor 1. The last column names
the run: ss, ff and tt for the crossings of the first six decks, which ran beside the same decks at
the locked corners, and ss_b, ff_b and tt_b for the crossings of the other decks.
The locked-corner figures of gate_delay_tb, dsk_tb, dutydet_tb, dcc_ends_tb and demux_tb are in
their blocks' notes and were not rerun here. Scratch decks named under Failures are copies of unit
decks edited as each failure describes, and they are not kept in the tree.

.. list-table::
   :header-rows: 1
   :widths: 12 10 48 18 12

   * - Deck
     - Corner
     - Figures
     - Verdict
     - Run folder
   * - drv40_tb
     - ss_cold
     - 48.5 / 48.6 ohm
     - passes
     - ss
   * - drv40_tb
     - ff_hot
     - 36.8 / 36.4 ohm
     - passes
     - ff
   * - drv40_tb
     - tt_rc_low
     - 39.5 / 39.5 ohm
     - passes
     - tt
   * - drv40_tb
     - tt_rc_high
     - 42.0 / 41.7 ohm
     - passes
     - tt
   * - drv40_tb
     - ss_rc
     - 57.7 / 53.6 ohm
     - passes
     - ss
   * - drv40_tb
     - ff_rc
     - 31.5 / 32.7 ohm
     - passes
     - ff
   * - drv40_tb
     - tt
     - 40.7 / 40.6 ohm
     - locked, passes
     - tt
   * - drv40_tb
     - ss
     - 60.0 / 55.6 ohm
     - locked, passes
     - ss
   * - drv40_tb
     - ff
     - 28.6 / 30.1 ohm
     - locked, passes
     - ff
   * - term_tb
     - ss_cold
     - 57.0 ohm
     - passes
     - ss
   * - term_tb
     - ff_hot
     - 40.4 ohm
     - passes
     - ff
   * - term_tb
     - tt_rc_low
     - 40.7 ohm
     - passes
     - tt
   * - term_tb
     - tt_rc_high
     - 55.5 ohm
     - passes
     - tt
   * - term_tb
     - ss_rc
     - 45.9 ohm
     - passes
     - ss
   * - term_tb
     - ff_rc
     - 52.9 ohm
     - passes
     - ff
   * - term_tb
     - tt
     - 48.1 ohm
     - locked, passes
     - tt
   * - term_tb
     - ss
     - 60.1 ohm
     - locked, passes
     - ss
   * - term_tb
     - ff
     - 37.9 ohm
     - locked, passes
     - ff
   * - rxdqs_tb
     - ss_cold
     - duty 52.12 %, delay 23.7 ps
     - passes
     - ss
   * - rxdqs_tb
     - ff_hot
     - duty 50.34 %, delay 17.6 ps
     - passes
     - ff
   * - rxdqs_tb
     - tt_rc_low
     - duty 50.13 %, delay 18.3 ps
     - passes
     - tt
   * - rxdqs_tb
     - tt_rc_high
     - duty 50.91 %, delay 18.7 ps
     - passes
     - tt
   * - rxdqs_tb
     - ss_rc
     - duty 50.22 %, delay 22.8 ps
     - passes
     - ss
   * - rxdqs_tb
     - ff_rc
     - duty 51.36 %, delay 15.6 ps
     - passes
     - ff
   * - rxdqs_tb
     - tt
     - duty 50.44 %, delay 18.4 ps
     - locked, passes
     - tt
   * - rxdqs_tb
     - ss
     - duty 50.28 %, delay 23.0 ps
     - locked, passes
     - ss
   * - rxdqs_tb
     - ff
     - duty 50.19 %, delay 15.1 ps
     - locked, passes
     - ff
   * - ckgen_tb
     - ss_cold
     - skew 0.38 / 0.06 ps
     - passes
     - ss
   * - ckgen_tb
     - ff_hot
     - skew 0.09 / 0.02 ps
     - passes
     - ff
   * - ckgen_tb
     - tt_rc_low
     - skew 0.14 / 0.07 ps
     - passes
     - tt
   * - ckgen_tb
     - tt_rc_high
     - skew 0.16 / 0.05 ps
     - passes
     - tt
   * - ckgen_tb
     - ss_rc
     - skew 0.11 / -0.03 ps
     - passes
     - ss
   * - ckgen_tb
     - ff_rc
     - skew 0.15 / 0.06 ps
     - passes
     - ff
   * - ckgen_tb
     - tt
     - skew 0.15 / 0.06 ps
     - locked, passes
     - tt
   * - ckgen_tb
     - ss
     - skew 0.13 / -0.07 ps
     - locked, passes
     - ss
   * - ckgen_tb
     - ff
     - skew 0.14 / 0.08 ps
     - locked, passes
     - ff
   * - rxamp_tb
     - ss_cold
     - gain 4.76, 11.8 GHz, cm 0.344 to 0.428 V, sigma 3.56 mV, worst bit 436 mV
     - fails (common mode)
     - ss
   * - rxamp_tb
     - ff_hot
     - gain 2.96, 15.6 GHz, cm 0.426 to 0.464 V, sigma 3.76 mV, worst bit 320 mV
     - passes
     - ff
   * - rxamp_tb
     - tt_rc_low
     - gain 3.40, 16.0 GHz, cm 0.416 to 0.470 V, sigma 3.70 mV, worst bit 386 mV
     - passes
     - tt
   * - rxamp_tb
     - tt_rc_high
     - gain 4.69, 12.3 GHz, cm 0.403 to 0.449 V, sigma 3.66 mV, worst bit 478 mV
     - passes
     - tt
   * - rxamp_tb
     - ss_rc
     - gain 2.33, 14.9 GHz, cm 0.415 to 0.473 V, sigma 4.08 mV, worst bit 285 mV
     - passes
     - ss
   * - rxamp_tb
     - ff_rc
     - gain 6.09, 12.7 GHz, cm 0.421 to 0.454 V, sigma 3.41 mV, worst bit 519 mV
     - passes
     - ff
   * - rxamp_tb
     - tt
     - gain 4.07, 13.9 GHz, cm 0.408 to 0.457 V, sigma 3.68 mV, worst bit 442 mV
     - locked, passes
     - tt
   * - rxamp_tb
     - ss
     - gain 3.29, 11.7 GHz, cm 0.399 to 0.452 V, sigma 4.05 mV, worst bit 385 mV
     - locked, passes
     - ss
   * - rxamp_tb
     - ff
     - gain 4.54, 16.7 GHz, cm 0.431 to 0.473 V, sigma 3.43 mV, worst bit 423 mV
     - locked, passes
     - ff
   * - sampler_tb
     - ss_cold
     - errors 0, trip -82.8 to 82.9 mV, steps 0.01 to 5.01 mV, not rising 0
     - passes
     - ss
   * - sampler_tb
     - ff_hot
     - errors 0, trip -83.8 to 83.9 mV, steps 0.51 to 4.51 mV, not rising 0
     - passes
     - ff
   * - sampler_tb
     - tt_rc_low
     - errors 0, trip -100.8 to 100.5 mV, steps 0.51 to 5.51 mV, not rising 0
     - passes
     - tt
   * - sampler_tb
     - tt_rc_high
     - errors 0, trip -104.8 to 104.5 mV, steps 0.51 to 6.51 mV, not rising 0
     - passes
     - tt
   * - sampler_tb
     - ss_rc
     - errors 0, trip -82.8 to 82.4 mV, steps 0.51 to 3.51 mV, not rising 0
     - passes
     - ss
   * - sampler_tb
     - ff_rc
     - errors 0, trip -127.8 to 128.1 mV, steps -0.31 to 6.01 mV, not rising 1
     - fails (step back)
     - ff
   * - dutydet_tb
     - ss_cold
     - up 0.665 V, CK 0.320 V, CKB 0.346 V
     - passes
     - ss_b
   * - dutydet_tb
     - ff_hot
     - up 0.665 V, CK 0.327 V, CKB 0.341 V
     - passes
     - ff_b
   * - dutydet_tb
     - tt_rc_low
     - up 0.700 V, CK 0.345 V, CKB 0.359 V
     - passes
     - tt_b
   * - dutydet_tb
     - tt_rc_high
     - up 0.700 V, CK 0.337 V, CKB 0.365 V
     - passes
     - tt_b
   * - dutydet_tb
     - ss_rc
     - up 0.665 V, CK 0.325 V, CKB 0.338 V
     - passes
     - ss_b
   * - dutydet_tb
     - ff_rc
     - up 0.735 V, CK 0.354 V, CKB 0.385 V
     - passes
     - ff_b
   * - gate_delay_tb
     - ss_cold
     - range 1926 ps, steps 58.7 to 68.1 ps, change -0.01 ps
     - passes
     - ss_b
   * - gate_delay_tb
     - ff_hot
     - range 1492 ps, steps 43.7 to 52.2 ps, change -0.02 ps
     - passes
     - ff_b
   * - gate_delay_tb
     - tt_rc_low
     - range 1545 ps, steps 46.8 to 51.3 ps, change -0.01 ps
     - passes
     - tt_b
   * - gate_delay_tb
     - tt_rc_high
     - range 2024 ps, steps 62.0 to 68.7 ps, change -0.01 ps
     - passes
     - tt_b
   * - gate_delay_tb
     - ss_rc
     - range 1373 ps, steps 42.1 to 50.8 ps, change -0.14 ps
     - passes
     - ss_b
   * - gate_delay_tb
     - ff_rc
     - range 2251 ps, steps 65.9 to 75.3 ps, change -0.01 ps
     - passes
     - ff_b
   * - dsk_tb
     - ss_cold
     - range 70.8 ps, steps 0.63 to 1.21 ps, not rising 0, duty change 0.16 %
     - passes
     - ss_b
   * - dsk_tb
     - ff_hot
     - range 65.2 ps, steps 0.66 to 1.12 ps, not rising 0, duty change 0.23 %
     - passes
     - ff_b
   * - dsk_tb
     - tt_rc_low
     - range 64.2 ps, steps 0.69 to 1.08 ps, not rising 0, duty change 0.14 %
     - passes
     - tt_b
   * - dsk_tb
     - tt_rc_high
     - range 65.3 ps, steps 0.66 to 1.11 ps, not rising 0, duty change 0.17 %
     - passes
     - tt_b
   * - dsk_tb
     - ss_rc
     - range 78.5 ps, steps 0.52 to 1.35 ps, not rising 0, duty change 0.15 %
     - passes
     - ss_b
   * - dsk_tb
     - ff_rc
     - range 55.6 ps, steps 0.76 to 0.94 ps, not rising 0, duty change 0.12 %
     - passes
     - ff_b
   * - demux_tb
     - ss_cold
     - stopped on the sampler's old port list; with the deck mended, 0 errors in 80 bits, CK to wclk 43.3 ps
     - passes after the deck's mend
     - ss_b, then the rerun of demux_tb
   * - demux_tb
     - ff_hot
     - stopped on the sampler's old port list; with the deck mended, 0 errors in 80 bits, CK to wclk 31.9 ps
     - passes after the deck's mend
     - ff_b, then the rerun of demux_tb
   * - demux_tb
     - tt_rc_low
     - stopped on the sampler's old port list; with the deck mended, 0 errors in 80 bits, CK to wclk 32.5 ps
     - passes after the deck's mend
     - tt_b, then the rerun of demux_tb
   * - demux_tb
     - tt_rc_high
     - stopped on the sampler's old port list; with the deck mended, 0 errors in 80 bits, CK to wclk 37.0 ps
     - passes after the deck's mend
     - tt_b, then the rerun of demux_tb
   * - demux_tb
     - ss_rc
     - stopped on the sampler's old port list; with the deck mended, 0 errors in 80 bits, CK to wclk 43.4 ps
     - passes after the deck's mend
     - ss_b, then the rerun of demux_tb
   * - demux_tb
     - ff_rc
     - stopped on the sampler's old port list; with the deck mended, 0 errors in 80 bits, CK to wclk 28.4 ps
     - passes after the deck's mend
     - ff_b, then the rerun of demux_tb
   * - dcc_ends_tb
     - ss_cold
     - lost codes 16 / 16, duty at code 127 / 0 62.6 / 32.4 %
     - fails (codes lost)
     - ss_b
   * - dcc_ends_tb
     - ff_hot
     - lost codes 0 / 0, duty at code 127 / 0 53.9 / 49.3 %
     - passes
     - ff_b
   * - dcc_ends_tb
     - tt_rc_low
     - lost codes 4 / 6, duty at code 127 / 0 57.1 / 44.8 %
     - fails (codes lost)
     - tt_b
   * - dcc_ends_tb
     - tt_rc_high
     - lost codes 16 / 16, duty at code 127 / 0 60.9 / 41.3 %
     - fails (codes lost)
     - tt_b
   * - dcc_ends_tb
     - ss_rc
     - lost codes 0 / 0, duty at code 127 / 0 51.9 / 48.1 %
     - passes
     - ss_b
   * - dcc_ends_tb
     - ff_rc
     - lost codes 16 / 16, duty at code 127 / 0 62.3 / 38.9 %
     - fails (codes lost)
     - ff_b
   * - dly_tb
     - ss_cold
     - range 165.7 ps, steps 0.06 to 0.66 ps, not rising 0
     - passes
     - ss_b
   * - dly_tb
     - ff_hot
     - range 153.9 ps, steps -0.52 to 0.52 ps, not rising 7
     - fails (step back)
     - ff_b
   * - dly_tb
     - tt_rc_low
     - range 149.5 ps, steps -0.89 to 0.50 ps, not rising 7
     - fails (step back)
     - tt_b
   * - dly_tb
     - tt_rc_high
     - range 164.2 ps, steps 0.14 to 0.61 ps, not rising 0
     - passes
     - tt_b
   * - dly_tb
     - ss_rc
     - range 159.7 ps, steps -0.50 to 0.55 ps, not rising 7
     - fails (step back)
     - ss_b
   * - dly_tb
     - ff_rc
     - range 169.4 ps, steps 0.15 to 1.46 ps, not rising 0
     - passes
     - ff_b

Comparison with the locked corners
----------------------------------

drv40 and term stay inside the span of the locked corners (28.6 to 60.0 ohm and 37.9 to 60.1 ohm).
The termination leg follows rspread, so it reads 52.9 ohm at ff_rc against 37.9 ohm at ff. At
tt_rc_high the operating point of drv40_tb needed source stepping after gmin stepping failed, and
then converged.

rxdqs keeps its delay between 15.6 and 23.7 ps, but its duty error grows with the passives at 1.2
and at −40 °C. From a 50 % input it gives 52.12 % at ss_cold and 51.36 % at ff_rc, against 50.19 to
50.44 % at the locked corners. The duty loop takes this out together with the rest of the path's error, at
about 0.4 % a dcc code (25.0 to 77.2 % over the 128 codes at tt).

ckgen holds its crossing skew at 0.38 ps or less. The largest, CK rise to CKB fall at ss_cold, is
0.25 ps above that at ss.

rxamp's gain follows the resistor spread of its loads, from 2.33 at ss_rc (3.29 at ss) to 6.09 at
ff_rc (4.54 at ff), and its bandwidth moves the other way (14.9 and 12.7 GHz). Its worst bit stays
at 285 mV or more, and its offset sigma at 4.08 mV or less. Its output common mode leaves the
sampler's input range at ss_cold (see Failures).

The sampler makes no wrong decision at any crossing. Its trim reaches ±82.4 mV at ss_rc (±84.8 mV
at ss) and beyond ±128 mV at ff_rc. Its clock-to-q time is 36.2 ps or less, against 39.8 ps at ss.

dutydet decides up with CK at 49 % at every crossing, with the filtered CKB 13 to 31 mV above the
filtered CK (17 mV at tt).

The gate's fine range follows cspread, from 1373 ps at ss_rc to 2251 ps at ff_rc (1754 to 1825 ps
at the locked corners), and its largest step is 75.3 ps at ff_rc. ss_rc keeps 40 ps above the
1333 ps limit.

dsk's range lies between 55.6 ps (ff_rc) and 78.5 ps (ss_rc), its largest step is 1.35 ps (ss_rc)
and no step goes back, in line with the locked corners (54.8 to 79.8 ps, at most 1.41 ps).

These dsk figures are of the line before its load cells were shadow-held. The present dsk, with
two-fin switches, eight-fin plates and a plate wire that grows with each cell's weight, run with
``tools/crossed-run RUNDIR dsk_tb``, keeps a range of 54.1 ps (ff_rc) to 77.2 ps (ss_rc), a
largest step of 1.27 ps (ss_rc), no step back and a duty change of 0.23 % or less at every
crossing (dsk note).

dcc's correction span follows the passives and the temperature. From the 32 % input, code 127
gives 62.6 % at ss_cold and 62.3 % at ff_rc but only 51.9 % at ss_rc and 53.9 % at ff_hot, so the
margin to 50 % is smallest at the hot crossings with the passives at 0.8. The lost codes grow the
other way (see Failures).

dly keeps a range of 149.5 ps or more and steps of 1.46 ps or less at every crossing, but steps
back at every tap boundary at the three crossings with the passives at 0.8 (see Failures). dly_tb
was not run at the locked corners for the present dly. There the delay bench, which sweeps every
code at one period a code, finds 6 steps back at tt and 16 at ss from the settling of the tap
boundaries, and none at ff.

Failures
--------

rxamp at ss_cold (not mended)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rxamp_tb runs at the crossings loaded each output with bare sampler input gates. The deck now
carries each sampler's sense resistors and trim bias as well, which at the locked corners moved the
output common mode by less than 2 mV (rxamp note), so the figures below were not run again.

The output common mode runs from 0.344 V to 0.428 V over the input sweep, and sits at 0.356 V in
the long mode, below the 0.40 V at which the rxamp and sampler notes put the floor of the samplers'
input range (0.399 to 0.452 V at ss). The common mode sits one source-gate voltage of the PMOS
loads (Nlup, Nlun) below vdd. At −40 °C on the SS models the PMOS threshold is at its highest while
vdd is at its lowest, so the loads take 0.309 V against 0.255 V at ss. Over all nine corners the
common mode spans 0.344 V to 0.473 V, which is wider than the 0.40 V to 0.47 V range, so no size of
the loads fits every corner. A common-mode loop with its own reference would be needed, and it
would move the receiver's offset and the lane and offset bench figures, which were not rerun for
this note. The block is therefore left as it stands.

To see what the low common mode does downstream, a copy of sampler_tb with its source common mode
at 0.35 V (scratch deck sampler_cm035_tb.sp, folder sampler_cm035.ss_cold) ran at ss_cold. The sampler
made no wrong decision and its clock-to-q time was 37.5 ps, against 34.2 ps at 0.42 V. Its trim
grew: trip points lay beyond the ±127.75 mV that the search of that copy could reach at both ends,
and the mean step over the reachable codes was 4.06 mV against 2.63 mV at 0.42 V.

sampler_tb at ff_rc (not mended)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck counted one step that does not rise, because codes 0 and 1 read −127.8 and −128.1 mV and
codes 62 and 63 both read 128.1 mV. The binary search starts with a 64 mV move and halves it down
to 0.25 mV, so it reaches only about ±128 mV, and at ff_rc the trim reaches further. These figures
are the search's limit, not the sampler's, and the sampler made no wrong decision.

A copy of the deck whose search started with a 128 mV move and took one more decision a code
(scratch deck sampler_wide128_tb.sp, folders ff_d, ss_d and tt_d) reached ±132.7 mV at ff_rc with no step going back, but
at ff it read −0.31 mV and 10.51 mV steps near ±128 mV, where the old deck gives 1.01 to 7.01 mV.
The likely cause is that the 128 mV move has not settled through the source's two 8 ps poles
when the next decision is taken, so a trip point near the first move is misread. A second
copy that took its 64 mV move twice (folders sampler_repeat64.ff_rc and sampler_repeat64.ff)
reached ±132.7 mV at ff_rc but read one step of −0.48 mV near the end of the range at both ff_rc and
ff. The search near ±128 mV is therefore not understood yet, and the deck is left as it was.

demux_tb at every crossing (mended in the deck)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice stopped before the transient with "Too few parameters for subcircuit type sampler". The
deck placed both samplers with 12 pins, the port list from before the sampler gained its run and
nbias pins, so it stopped at the locked corners as well, and demux_window_tb had the same lines.
Both decks now give each sampler the demux's run line and nbias at 0 V, so that the trim ladders
carry no current. The demux itself was not changed.

Run again with ``tools/crossed-run RUNDIR demux_tb``, the deck gives no error
in 80 bits and no operating-point or reset error at every crossing, with CK to wclk in 43.3 ps
(ss_cold), 31.9 ps (ff_hot), 32.5 ps (tt_rc_low), 37.0 ps (tt_rc_high), 43.4 ps (ss_rc) and
28.4 ps (ff_rc). At tt (``tools/spice-run tt benches/unit/demux_tb.sp RUNDIR``) it gives no error in 80 bits and 34.8 ps, and demux_window_tb gives
the latest d change 83.4 ps after the CK rise, as in the demux note.

dcc_ends_tb (partly mended)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dcc of the corners landing lost codes 0 to 15 and 113 to 127 at ss with its wire loads, and
every code in the deck's windows at ss_cold, tt_rc_high and ff_rc. The present dcc, with 4-fin
restoring stages over thirteen stages, keeps its pulse at every code at tt, ss and ff and at
ff_hot, tt_rc_low and ss_rc (``tools/spice-run CORNER benches/unit/dcc_ends_tb.sp RUNDIR``,
schematic). It still loses codes 0 to 9 and 115 to 127 at ss_cold, 0 to 5 and 114 to 127 at
ff_rc, and 0 and 118 to 127 at tt_rc_high. There its range reaches ±28.1, ±28.0 and ±25.7 %,
because the rail current follows the reference current and so 1/rspread, and ff must still reach
±20 %. A bias that tracks the strobe period, or a reference that does not follow rspread, is the
repair, and neither is made (dcc note).

dly_tb at ff_hot, tt_rc_low and ss_rc (not mended)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each of the seven steps from (c, 63) to (c + 1, 0) goes back, by 0.17 to 0.52 ps at ff_hot, 0.53
to 0.89 ps at tt_rc_low and 0.18 to 0.50 ps at ss_rc, where it should rise by two 65ths of a tap
(about 0.6 ps). The 63 blend steps of tap 7 should add up to 63/65 of a tap. They add up to 19.5
to 20.5 ps at every crossing, while the tap spacing follows the passives (18.7 ps at tt_rc_low,
21.3 ps at ff_rc). With the passives at 0.8 the blend spans more than a tap, so code (c, 63)
lands beyond (c + 1, 0). With the passives at 1.2 the boundary steps rise by up to 1.46 ps (ff_rc)
instead. dly is left as it stands here.

Not run
-------

The other unit testbenches of these blocks were not run at the crossings: gate_tb (opening, closing
and glitches of the whole gate), dcc_tb (duty at every input from 32 to 68 %), demux_window_tb,
rxdqs_bw_tb, rxdqs_channel_tb and rxdqs_short_tb. dly_tb, gate_delay_tb, dsk_tb, dutydet_tb,
dcc_ends_tb and demux_tb were not rerun at the locked corners, and dly_tb has no figures there for
the present dly, so the dly crossings are compared with the delay bench instead. No crossing was
run with doubled wire loads, and no bench above the unit level (lane, delay, offset, model) was run
at a crossing.
