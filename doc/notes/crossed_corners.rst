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

The decks are the shortest unit testbench of each block. The time of each deck below is the sum of
its six runs in one ``make crossed``, taken to the second from the start and end of each run, with
one ngspice running at a time on a shared machine. The whole target took 4,031 CPU s of user time
and 12 s of system time (``/usr/bin/time -v``), in 67 minutes.

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks placed
     - Time over the six crossings (s)
   * - drv40_tb
     - drv40, pad
     - 2
   * - term_tb
     - term
     - below 1
   * - rxdqs_tb
     - rxdqs, bias
     - 7
   * - ckgen_tb
     - ckgen
     - 9
   * - rxamp_tb
     - rxamp, pad, term, bias
     - 56
   * - sampler_tb
     - sampler, bias
     - 638
   * - dutydet_tb
     - dutydet
     - 35
   * - gate_delay_tb
     - gate (its fine delay, gate_fine), bias
     - 270
   * - dsk_tb
     - dsk, dist, ckgen
     - 689
   * - demux_tb
     - demux, sampler
     - 275
   * - dcc_ends_tb
     - dcc, bias
     - 1046
   * - dly_tb
     - dly, bias
     - 1012

pad is covered by drv40_tb and rxamp_tb, bias by six decks, ckgen by ckgen_tb and dsk_tb, and
dist by dsk_tb alone, where it drives dsk with its seven idle loads. dcc_ends_tb stands in for
dcc_tb, which runs five copies of dcc instead of two. gate_delay_tb places only the fine delay of the gate,
so the gate's opening, closing and glitch checks (gate_tb) are not run at the crossings.

Pass criteria
-------------

A deck fails when it stops, when it quits on one of its own checks, when a measurement fails, or
when a figure leaves the limit below. The limits are the specification's rows where the deck
measures one and otherwise the ranges that each block's note gives, and the crossings are held to
the same limits as the locked corners. Where a note gives figures but no range, the crossing is
compared with the locked corners and the deck passes when the block works.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figures
     - Limit
   * - drv40_tb
     - pull-up and pull-down resistance at 0.35 V
     - none, compared with the locked corners (28.6 to 60.0 ohm)
   * - term_tb
     - termination leg at 0.4 V
     - none, compared with the locked corners (37.9 to 60.1 ohm)
   * - rxdqs_tb
     - output duty with a 50 % input, delay
     - none, compared with the locked corners (50.07 to 50.13 %, 9.5 to 20.5 ps)
   * - ckgen_tb
     - CK to CKB crossing skew on the sixth period, rise and fall
     - below 0.5 ps in size
   * - rxamp_tb
     - long-mode gain and bandwidth, output common mode over the input sweep, offset sigma, worst bit
     - common mode 0.40 to 0.47 V (to two decimals), offset sigma at most 5 mV
   * - sampler_tb
     - wrong decisions, trip points at codes 0 and 63, trip steps, steps that do not rise, clk to q
     - no wrong decision, q low while run is low, no step that does not rise
   * - dutydet_tb
     - decision with CK at 49 %, filtered CK and CKB
     - up high, filtered CK below filtered CKB
   * - gate_delay_tb
     - range, steps, opening after a code change before en
     - range at least 1333 ps, steps at most 83.3 ps, the deck's own check of the code change
   * - dsk_tb
     - range, steps and steps that do not rise on both edges, duty change
     - range at least 48 ps, steps at most 1.5 ps, none that does not rise, duty change at most 0.5 %
   * - demux_tb
     - bit errors, operating-point and reset errors, CK to wclk
     - no error
   * - dcc_ends_tb
     - lost codes with the 32 % and 68 % inputs, range, largest step and centre step between kept codes
     - no lost code, range at least ±20 %, steps at most 0.6 %, centre steps at most 0.25 ps
   * - dly_tb
     - range, steps and steps that do not rise on both edges
     - range at least 90 ps, steps at most 2 ps, none that does not rise

The dcc range is the shift at code 127 of the 32 % input plus the shift at code 0 of the 68 % input,
each against its own input duty, as in the dcc note. Both ends are codes that keep their pulse at
every corner run. The dsk and dly figures take the worse of the rising and falling edge.

Results
-------

Every figure below comes from the schematic (ngspice on the SPICE netlists in ip/, wire factor 1),
from one ``make crossed RUN=build/crossed`` on commit e73d11a. The locked-corner figures quoted
for comparison come from the block notes and were not rerun here.

The gate's fine delay, dcc and dly fail at the crossings, and the other nine decks pass at all
six. All three failures follow the passive spread, because the bias current follows 1/rspread
while the delay or span that it sets (the gate ramp, the dcc range and the dly blend against its
taps) does not move with it in the same way.

.. list-table::
   :header-rows: 1
   :widths: 14 12 56 18

   * - Deck
     - Corner
     - Figures
     - Verdict
   * - drv40_tb
     - ss_cold
     - 48.5 / 48.6 ohm
     - passes
   * - drv40_tb
     - ff_hot
     - 36.8 / 36.4 ohm
     - passes
   * - drv40_tb
     - tt_rc_low
     - 39.5 / 39.5 ohm
     - passes
   * - drv40_tb
     - tt_rc_high
     - 42.0 / 41.7 ohm
     - passes
   * - drv40_tb
     - ss_rc
     - 57.7 / 53.6 ohm
     - passes
   * - drv40_tb
     - ff_rc
     - 31.5 / 32.7 ohm
     - passes
   * - term_tb
     - ss_cold
     - 57.0 ohm
     - passes
   * - term_tb
     - ff_hot
     - 40.4 ohm
     - passes
   * - term_tb
     - tt_rc_low
     - 40.7 ohm
     - passes
   * - term_tb
     - tt_rc_high
     - 55.5 ohm
     - passes
   * - term_tb
     - ss_rc
     - 45.9 ohm
     - passes
   * - term_tb
     - ff_rc
     - 52.9 ohm
     - passes
   * - rxdqs_tb
     - ss_cold
     - duty 51.65 %, delay 20.9 ps
     - passes
   * - rxdqs_tb
     - ff_hot
     - duty 50.17 %, delay 13.8 ps
     - passes
   * - rxdqs_tb
     - tt_rc_low
     - duty 49.96 %, delay 13.8 ps
     - passes
   * - rxdqs_tb
     - tt_rc_high
     - duty 50.28 %, delay 15.4 ps
     - passes
   * - rxdqs_tb
     - ss_rc
     - duty 50.07 %, delay 19.5 ps
     - passes
   * - rxdqs_tb
     - ff_rc
     - duty 50.64 %, delay 11.9 ps
     - passes
   * - ckgen_tb
     - ss_cold
     - skew 0.38 / 0.06 ps
     - passes
   * - ckgen_tb
     - ff_hot
     - skew 0.09 / 0.02 ps
     - passes
   * - ckgen_tb
     - tt_rc_low
     - skew 0.14 / 0.07 ps
     - passes
   * - ckgen_tb
     - tt_rc_high
     - skew 0.16 / 0.05 ps
     - passes
   * - ckgen_tb
     - ss_rc
     - skew 0.11 / -0.03 ps
     - passes
   * - ckgen_tb
     - ff_rc
     - skew 0.15 / 0.06 ps
     - passes
   * - rxamp_tb
     - ss_cold
     - gain 4.09, 11.7 GHz, cm 0.418 to 0.423 V, sigma 3.61 mV, worst bit 352 mV
     - passes
   * - rxamp_tb
     - ff_hot
     - gain 2.84, 15.7 GHz, cm 0.417 to 0.421 V, sigma 3.83 mV, worst bit 305 mV
     - passes
   * - rxamp_tb
     - tt_rc_low
     - gain 3.23, 16.3 GHz, cm 0.440 to 0.444 V, sigma 3.82 mV, worst bit 357 mV
     - passes
   * - rxamp_tb
     - tt_rc_high
     - gain 4.05, 11.9 GHz, cm 0.440 to 0.442 V, sigma 3.65 mV, worst bit 394 mV
     - passes
   * - rxamp_tb
     - ss_rc
     - gain 2.19, 15.1 GHz, cm 0.418 to 0.425 V, sigma 4.19 mV, worst bit 263 mV
     - passes
   * - rxamp_tb
     - ff_rc
     - gain 5.25, 12.0 GHz, cm 0.462 to 0.464 V, sigma 3.43 mV, worst bit 420 mV
     - passes
   * - sampler_tb
     - ss_cold
     - errors 0, trip -84.25 to 84.25 mV, steps 2.48 to 3.01 mV, not rising 0, clk to q 34.2 ps
     - passes
   * - sampler_tb
     - ff_hot
     - errors 0, trip -86.25 to 86.25 mV, steps 2.50 to 3.00 mV, not rising 0, clk to q 27.3 ps
     - passes
   * - sampler_tb
     - tt_rc_low
     - errors 0, trip -88.75 to 88.75 mV, steps 2.50 to 3.00 mV, not rising 0, clk to q 26.9 ps
     - passes
   * - sampler_tb
     - tt_rc_high
     - errors 0, trip -91.25 to 91.25 mV, steps 2.50 to 3.00 mV, not rising 0, clk to q 29.4 ps
     - passes
   * - sampler_tb
     - ss_rc
     - errors 0, trip -85.25 to 85.25 mV, steps 2.48 to 3.01 mV, not rising 0, clk to q 36.3 ps
     - passes
   * - sampler_tb
     - ff_rc
     - errors 0, trip -96.25 to 96.25 mV, steps 3.00 to 3.50 mV, not rising 0, clk to q 22.6 ps
     - passes
   * - dutydet_tb
     - ss_cold
     - up 0.665 V, CK 0.320 V, CKB 0.347 V
     - passes
   * - dutydet_tb
     - ff_hot
     - up 0.665 V, CK 0.327 V, CKB 0.341 V
     - passes
   * - dutydet_tb
     - tt_rc_low
     - up 0.700 V, CK 0.345 V, CKB 0.359 V
     - passes
   * - dutydet_tb
     - tt_rc_high
     - up 0.700 V, CK 0.337 V, CKB 0.365 V
     - passes
   * - dutydet_tb
     - ss_rc
     - up 0.665 V, CK 0.325 V, CKB 0.338 V
     - passes
   * - dutydet_tb
     - ff_rc
     - up 0.735 V, CK 0.354 V, CKB 0.385 V
     - passes
   * - gate_delay_tb
     - ss_cold
     - range 2287 ps, steps 71.6 to 76.7 ps, change 0.00 ps
     - passes
   * - gate_delay_tb
     - ff_hot
     - range 1216 ps, steps 36.8 to 43.8 ps, change -0.05 ps
     - fails (range)
   * - gate_delay_tb
     - tt_rc_low
     - range 1255 ps, steps 39.5 to 43.4 ps, change -0.02 ps
     - fails (range)
   * - gate_delay_tb
     - tt_rc_high
     - range 2400 ps, steps 71.0 to 79.2 ps, change -0.01 ps
     - passes
   * - gate_delay_tb
     - ss_rc
     - range 1120 ps, steps 32.9 to 44.3 ps, change -0.28 ps
     - fails (range)
   * - gate_delay_tb
     - ff_rc
     - range 2670 ps, steps 76.8 to 90.0 ps, change -0.01 ps
     - fails (step)
   * - dsk_tb
     - ss_cold
     - range 73.3 ps, steps 0.97 to 1.22 ps, not rising 0, duty change 0.19 %
     - passes
   * - dsk_tb
     - ff_hot
     - range 60.9 ps, steps 0.84 to 1.01 ps, not rising 0, duty change 0.17 %
     - passes
   * - dsk_tb
     - tt_rc_low
     - range 61.0 ps, steps 0.80 to 1.02 ps, not rising 0, duty change 0.16 %
     - passes
   * - dsk_tb
     - tt_rc_high
     - range 65.9 ps, steps 0.89 to 1.10 ps, not rising 0, duty change 0.16 %
     - passes
   * - dsk_tb
     - ss_rc
     - range 77.2 ps, steps 1.07 to 1.27 ps, not rising 0, duty change 0.23 %
     - passes
   * - dsk_tb
     - ff_rc
     - range 54.0 ps, steps 0.69 to 0.91 ps, not rising 0, duty change 0.19 %
     - passes
   * - demux_tb
     - ss_cold
     - 0 errors in 80 bits, op and reset errors 0 / 0, CK to wclk 43.3 ps
     - passes
   * - demux_tb
     - ff_hot
     - 0 errors in 80 bits, op and reset errors 0 / 0, CK to wclk 31.7 ps
     - passes
   * - demux_tb
     - tt_rc_low
     - 0 errors in 80 bits, op and reset errors 0 / 0, CK to wclk 32.4 ps
     - passes
   * - demux_tb
     - tt_rc_high
     - 0 errors in 80 bits, op and reset errors 0 / 0, CK to wclk 36.9 ps
     - passes
   * - demux_tb
     - ss_rc
     - 0 errors in 80 bits, op and reset errors 0 / 0, CK to wclk 43.2 ps
     - passes
   * - demux_tb
     - ff_rc
     - 0 errors in 80 bits, op and reset errors 0 / 0, CK to wclk 28.3 ps
     - passes
   * - dcc_ends_tb
     - ss_cold
     - lost codes 10 / 13, range 56.2 % (-26.6 to +29.6), steps up to 1.83 %, centre steps up to 1.07 ps
     - fails (codes lost, step, centre step)
   * - dcc_ends_tb
     - ff_hot
     - lost codes 0 / 0, range 30.9 % (-15.2 to +15.7), steps up to 0.31 %, centre steps up to 0.17 ps
     - fails (range)
   * - dcc_ends_tb
     - tt_rc_low
     - lost codes 0 / 0, range 34.8 % (-17.0 to +17.8), steps up to 0.36 %, centre steps up to 0.18 ps
     - fails (range)
   * - dcc_ends_tb
     - tt_rc_high
     - lost codes 1 / 10, range 51.3 % (-22.9 to +28.4), steps up to 2.21 %, centre steps up to 1.35 ps
     - fails (codes lost, step, centre step)
   * - dcc_ends_tb
     - ss_rc
     - lost codes 0 / 0, range 27.0 % (-15.0 to +11.9), steps up to 0.28 %, centre steps up to 0.15 ps
     - fails (range)
   * - dcc_ends_tb
     - ff_rc
     - lost codes 6 / 14, range 55.9 % (-24.8 to +31.1), steps up to 3.29 %, centre steps up to 2.38 ps
     - fails (codes lost, step, centre step)
   * - dly_tb
     - ss_cold
     - range 156.6 ps, steps -0.51 to 3.68 ps, steps back 7 rising and 0 falling
     - fails (step, step back)
   * - dly_tb
     - ff_hot
     - range 132.6 ps, steps -1.47 to 0.55 ps, steps back 7 rising and 7 falling
     - fails (step back)
   * - dly_tb
     - tt_rc_low
     - range 128.4 ps, steps -1.83 to 0.56 ps, steps back 7 rising and 7 falling
     - fails (step back)
   * - dly_tb
     - tt_rc_high
     - range 148.0 ps, steps 0.08 to 2.92 ps, steps back 0 rising and 0 falling
     - fails (step)
   * - dly_tb
     - ss_rc
     - range 160.3 ps, steps -2.92 to 0.68 ps, steps back 7 rising and 7 falling
     - fails (step back)
   * - dly_tb
     - ff_rc
     - range 137.5 ps, steps 0.08 to 2.86 ps, steps back 0 rising and 0 falling
     - fails (step)

Failures
--------

gate_delay_tb
~~~~~~~~~~~~~

The ramp current of the fine delay follows 1/rspread, and 70 % of each step capacitor is ideal and
follows cspread, so that part of the step follows rspread × cspread and the gate part follows
rspread. That gives 0.69 times the step at tt with the passives at 0.8 and 1.37 times at 1.2. The
run shows 0.70 and 1.35 at the typical crossings (1255 ps and 2400 ps against 1784 ps at tt, gate
note).

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Corner
     - Figure against limit
     - Cause
   * - tt_rc_low
     - range 1255 ps against 1333 ps
     - The passives at 0.8 shorten every step.
   * - ff_hot
     - range 1216 ps against 1333 ps
     - The passives at 0.8 as at tt_rc_low. The range is also 208 ps below that at ff (1424 ps),
       which has the same passives, so the lower supply and the hot die take the rest.
   * - ss_rc
     - range 1120 ps against 1333 ps
     - The passives at 0.8 on SS devices at 125 °C, the lowest range of the nine corners.
   * - ff_rc
     - largest step 90.0 ps against 83.3 ps
     - The passives at 1.2 lengthen every step, on FF devices at −40 °C.

The range of the shortest crossing (1120 ps, a mean step of 36.1 ps) and the largest step of the
longest (90.0 ps) lie 2.5 times apart, while a 5-bit code with at least 1333 ps of range and steps
of at most 83.3 ps allows 1.94 times. No sizing of the capacitors meets both limits, so the ramp
current must stop following the IP resistor or the code must gain a bit (gate note). The block is
not changed here. The code-change check passes at every crossing.

dcc_ends_tb
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Corner
     - Figure against limit
     - Cause
   * - ss_cold
     - codes 0 to 9 (32 % input) and 115 to 127 (68 % input) lost, steps up to 1.83 % and centre
       steps up to 1.07 ps next to them
     - The range follows one over the rail current, which follows the reference current and so
       1/rspread. At rspread 1.2 the range grows to 56.2 % (±28.1 %), and the end codes narrow the
       pulse further than the chain can pass. The steps beside the lost codes are those of the
       narrowest pulses that still pass.
   * - tt_rc_high
     - code 0 (32 % input) and 118 to 127 (68 % input) lost, steps up to 2.21 % and centre steps
       up to 1.35 ps
     - As at ss_cold, with a range of 51.3 % (±25.7 %).
   * - ff_rc
     - codes 0 to 5 (32 % input) and 114 to 127 (68 % input) lost, steps up to 3.29 % and centre
       steps up to 2.38 ps
     - As at ss_cold, with a range of 55.9 % (±28.0 %).
   * - ff_hot
     - range 30.9 % (±15.5 %) against ±20 %
     - The same dependence the other way. At rspread 0.8 the rail current is 1.25 times that at
       rspread 1.0 and the range shrinks.
   * - tt_rc_low
     - range 34.8 % (±17.4 %) against ±20 %
     - As at ff_hot.
   * - ss_rc
     - range 27.0 % (±13.5 %) against ±20 %
     - As at ff_hot, the smallest range of the nine corners.

Because ff (rspread 0.8) must reach ±20 %, no sizing of dcc keeps the end codes at the crossings
with rspread 1.2. A bias whose current tracks the strobe period, or a reference current that does
not follow rspread, is the repair named in the dcc note, and neither is made.

dly_tb
~~~~~~

Every step inside a tap rises, by 0.08 to 0.72 ps, and the range is 128.4 ps or more at every
crossing. The failures are the seven steps from (c, 63) to (c + 1, 0), which should rise by two
65ths of a tap (about 0.6 ps).

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Corner
     - Figure against limit
     - Cause
   * - ff_hot
     - both edges step back at all seven tap boundaries, rising by −1.09 to −1.47 ps and falling
       by −1.20 to −1.36 ps
     - The 63 fine steps of tap 3 span 1.08 (rising) and 1.07 (falling) taps against 63/65, so
       code (c, 63) lands beyond (c + 1, 0).
   * - tt_rc_low
     - both edges step back at all seven, rising by −1.38 to −1.83 ps and falling by −1.63 to
       −1.76 ps
     - As at ff_hot, with a span of 1.11 and 1.10 taps.
   * - ss_rc
     - both edges step back at all seven, rising by −1.23 to −1.53 ps and falling by −2.57 to
       −2.92 ps
     - As at ff_hot, with a span of 1.07 and 1.14 taps.
   * - ss_cold
     - the rising edge steps back at all seven by −0.39 to −0.51 ps, and the falling edge steps
       3.30 to 3.68 ps against 2 ps
     - The rising span is 1.03 taps and the falling span 0.82 taps, so the falling edge makes up the
       missing part of the tap at each boundary.
   * - tt_rc_high
     - the falling edge steps 2.71 to 2.92 ps at all seven against 2 ps
     - The falling span is 0.85 taps (rising 0.99).
   * - ff_rc
     - the falling edge steps 2.67 to 2.86 ps at all seven against 2 ps
     - The falling span is 0.84 taps (rising 0.93).

Each span is the delay of code 255 less that of code 192, over that of code 256 less 192, from the
per-code table of the same run. The span follows the passives, above a tap at 0.8 and short of one
on the falling edge at 1.2, and the rising edge at ss_cold is the one exception. The likely cause is that the blend edge is
set by Cmix, which follows cspread, and by the DAC current, which follows 1/rspread, while the tap
spacing comes from starved inverters that load mostly device capacitance. The unit testbench fails
the same rows at the locked corners, stepping back at every boundary at tt and ff and stepping 2.87
to 3.16 ps on the falling edge at ss (dly note). dly is not changed here.

Blocks that pass
----------------

drv40 and term stay inside the span of the locked corners (drv40 note). The driver reads 31.5 to
57.7 ohm against 28.6 to 60.0 ohm. The termination leg follows rspread, so it reads 52.9 ohm at
ff_rc against 37.9 ohm at ff, and 40.4 to 57.0 ohm over the crossings against 37.9 to 60.1 ohm.

rxdqs keeps its delay between 11.9 ps (ff_rc) and 20.9 ps (ss_cold), against 9.5 to 20.5 ps at the
locked corners (rxdqs note). Its duty error from a 50 % input grows to 51.65 % at ss_cold and
50.64 % at ff_rc, against 50.07 to 50.13 %. The duty loop takes this out with the rest of the
path's error.

ckgen holds its crossing skew at 0.38 ps or less. The largest, CK rise to CKB fall at ss_cold, is
0.25 ps above that at ss (dist, dsk and ckgen note).

rxamp holds its output common mode between 0.417 V and 0.464 V over the input sweep at every
crossing, inside 0.40 to 0.47 V, and its offset sigma at 4.19 mV or less (ss_rc). Its long-mode
gain follows the load resistors and the process, from 2.19 at ss_rc to 5.25 at ff_rc (2.90 to 4.38
at the locked corners, rxamp note), and its worst bit stays at 263.5 mV or more. After cal rises in
the short mode the common mode moves by up to 18.2 mV (ss_cold), which no limit covers.

The sampler makes no wrong decision and never raises q while run is low. Its trim reaches ±84.25 mV
(ss_cold) to ±96.25 mV (ff_rc), its trip steps lie between 2.48 mV and 3.50 mV with none going
back, and its clk to q time is 36.3 ps or less, against 39.8 ps at ss (sampler note).

dutydet decides up with CK at 49 % at every crossing, with the filtered CKB 13.7 mV (ss_rc) to
30.6 mV (ff_rc) above the filtered CK.

dsk keeps a range of 54.0 ps (ff_rc) to 77.2 ps (ss_rc), a largest step of 1.27 ps (ss_rc) on
either edge, no step back and a duty change of 0.23 % or less. The locked corners give 50.7 to
83.4 ps and at most 1.39 ps (dsk note).

demux_tb finds no bit error in 80 bits and no operating-point or reset error at any crossing, with
CK to wclk in 28.3 ps (ff_rc) to 43.3 ps (ss_cold).

Not run
-------

The other unit testbenches of these blocks were not run at the crossings: gate_tb (opening, closing
and glitches of the whole gate), dcc_tb (duty at every input from 32 to 68 %), demux_window_tb,
rxdqs_bw_tb, rxdqs_channel_tb and rxdqs_short_tb. No deck was rerun at the locked corners for this
note. No crossing was run with doubled wire loads, and no bench above the unit level (lane, delay,
strobe, offset, model) was run at a crossing.
