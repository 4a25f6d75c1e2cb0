strobe, the duty loop testbench
===============================

The strobe bench closes the duty-correction loop at one corner and judges it on the real DQS path.
It measures the duty detector's thresholds, calibrates the transistor strobe path on a recorded pad
waveform, takes a dcc table near the codes in use and runs the logic's duty step on that table.
It then reads one BL16 burst for each check pair (an input duty and a dly code) through the DRAM
drivers, the long DQS channel, pads and termination. The split at the sampler clock pins over every
data period of those bursts is the figure that the specification holds to 48 to 52 %.

How the bench runs
------------------

You run it with ``signoff sim signoff/tisdq.toml strobe --corner CORNER`` from the project root,
or outside signoff with ``tools/bench-run CORNER RUNDIR benches/strobe.sh --wires 1``. Its decks
run one at a time.

1. The bias deck finds the operating point of the bias block, and its rail levels become the
   ``.nodeset`` of every later deck.
2. The detector deck (``benches/lib/detector.sh``, which the lane bench also uses) places three
   dutydet copies on one ramp of ck − ckb, ±45 mV over 14 decisions each way, with clk at 750 MHz
   and chop changing after every decision. One copy is nominal and two carry ±3σ on their input
   device N1 (delvtrand, σ = 15 mV/√8 = 5.30 mV). ``tisdq-dutyloop threshold`` gives each chop
   phase's threshold as CK duty.
3. The pad deck drives DQS_t and DQS_c from two drv40 through the long DQS channel into the pads,
   termination and rxdqs. It leaves high impedance, holds the static preamble for 4 periods and
   steps the duty outwards from 50 % by 5 % at a time, 12 to 20 periods a duty, so that the
   channel's slow tail has died out when one period of ft and fc is recorded for each duty.
4. The calibration deck is the lane's strobe path from rxdqs to the sampler clock pins (gate, dcc,
   dly, dist, dsk at code 32, ckgen, both samplers, a copy of each demux's clock buffers with MOS
   loads for the 24 clock gates they drive, and dutydet), with ideal sources on ft and fc that replay the
   recorded periods. Each input duty runs 4 periods at dly 256, at the code that 3.5 codes a point
   of input error predicts, moved by −6, −3, 0, +3 and +6 codes so that dout spans a few points.
   Each check pair away from dly 256 then runs 8 periods at its own dly code, which changes 2
   periods into the segment, and is read over periods 5 to 7. A straight-line fit of CK duty
   against dout duty gives the gain of the path behind dcc (path_gain).
5. The table deck holds one dcc a duty, driven at its gout duty through a kit inverter and loaded
   by the dly input, and steps it through the codes around every code that the calibration points
   to, 5 periods a code, read over the last three. A table row is the calibration's CK duty and
   split, moved by path_gain times the copy's change from the calibration code, and for a pair
   away from dly 256 moved once more by the change that the calibration saw at that dly code.
6. ``tisdq-dutyloop loop`` runs the duty step of ``rtl/duty_loop.sv`` (128 decisions, chop
   phases taking turns, phase codes held inside 0 to 127, code the mean of the two) on each table
   with each comparator.
7. Each check pair gets its own check deck at the code that the nominal comparator found.

A check deck holds the calibration deck's path behind the real DQS path of the pad deck, with the
detector clocked at 750 MHz through 50 Ω and chop changing after every decision. Only the drivers'
inputs, the supplies, the reference current and the codes are ideal sources, and every code is a
DC level, as training leaves it for a read. The deck starts from high impedance (termination holds
both lines at 0 V), the drivers hold the static preamble for 4 periods, and en rises at the middle
of the static preamble at the pads. Then follow 4 periods of toggling preamble, the 8 data periods
and the postamble, and the deck stops one period after the CK rise that ends the last data period.
Data period k is the cycle from the (4 + k)-th CK rise after the first strobe edge at the pads to
the next rise, and its split is the CK rise to CKB rise time over that cycle
(``tisdq-meas duty2``).

The bench fails when a deck fails or stops before its end time, when gout passes its first edge
more than half a period late, when a burst holds fewer CK rises than it needs, or when a figure
cannot be read. A loop that ends at an end of the span is a result of the design, which
loop_failures and sch_duty_inputs count. ``--duties`` (default ``"40 45 50 55 60"``) and
``--pairs`` (default ``"40:0 45:511 50:256 55:0 60:511"``) set the input duties and the check
pairs, and ``--idle static`` starts each burst from a static preamble held since the operating
point. Beside the three judged figures the bench prints each burst's lowest, highest, first and
last split (split_min_in40_dly0_pct and so on), each loop's code and margin (code_<tag>_<case>,
margin_<tag>_<case>), the calibration figures and each deck's CPU time (cpu_<deck>_s, cpu_s).

Integration and run time
------------------------

Every deck but the detector's runs with trapezoidal integration at a 1.5 ps maximum step, and the
detector deck keeps trapezoidal integration at 2 ps. A deck that stops on "timestep too small" is
run again at half the step. The time points of these decks are bounded by the maximum step nearly
everywhere, so the step sets both the accuracy and the cost. The ff check deck of 60 % input at
dly 511 (1,035 instances, 3.82 ns) was run with ``ngspice -b`` at each setting and compared with
Gear at 0.5 ps (schematic):

============================  ===================  ==================  ======
Integration                   Largest split error  Mean CK rise shift  CPU s
============================  ===================  ==================  ======
Gear, 1 ps (bench before)     +0.22 %              +2.3 ps             97
Gear, 1.5 ps                  +0.65 %              +4.8 ps             58
Gear, 2 ps                    +0.86 %              +6.7 ps             56
trapezoidal, 1 ps             0.02 %               +0.1 ps             94
trapezoidal, 1.5 ps           0.04 %               +1.6 ps             66
trapezoidal, 2 ps             +0.28 %              +3.4 ps             47
============================  ===================  ==================  ======

Gear at 1 ps read the split up to 0.22 % high. Trapezoidal integration at 1.5 ps holds it within
0.04 % in two thirds of the CPU. On the ss burst of 60 % at dly 511 (code 40, run again at Gear
0.5 ps from the present bench's deck) Gear at 1 ps read 0.10 to 0.13 % high and the present bench
0.00 to 0.04 %. A 2 ps step would save another quarter of each deck, but it moves the split by up to
0.26 % from trapezoidal integration at 1 ps, close to one dcc code and to the 0.33 % by which tt
clears the lower limit, so it is not used.

The ff pad and detector decks used to stop on "timestep too small" and run again at smaller steps.
The message named iref or ck, which are only the first unknowns of each deck. The nets at fault
carried no capacitance at all: rxdqs's output and its load inverter's output in the pad deck, and
each comparator's up and its load inverter's output in the detector deck. Each now carries its
0.15 fF wire, as do the table deck's load inverters, the detector's up in the path decks and the
demux clock gate copies. The ff table deck found no operating point because its dcc copies started
from a high input, and each copy now starts from a low input as dcc does in the path decks. The
``uic`` start from rail levels stays as a fallback and was not needed at any corner.

Each change was compared on a cut-down copy at ff, ``tools/bench-run ff RUNDIR benches/strobe.sh
--wires 1 --duties "50 60" --pairs 60:511``, run with the bench before the changes, with a copy of
the present bench set to Gear at 1 ps, and with the present bench (schematic):

==============================================  ================  ================  ===============
Figure                                          Bench before      Gear at 1 ps      Present bench
==============================================  ================  ================  ===============
lowest, highest split of the burst              48.84, 49.92 %    48.84, 49.92 %    48.78, 49.74 %
CK duty at the calibration codes, 50 and 60 %   50.38, 53.76 %    50.38, 53.73 %    50.41, 53.81 %
codes at 60 % and dly 511, nom / +3σ / −3σ      14 / 16 / 17      14 / 16 / 17      14 / 16 / 16
CPU s of detector, pads, calibration, table     44, 33, 88, 44    18, 11, 87, 12    18, 9, 55, 8
CPU s of the burst, cpu_s                       97, 308           96, 225           75, 166
==============================================  ================  ================  ===============

The middle column holds the wire loads, the table's start, dly segments of 8 periods (9 before,
with the dly change at 3 periods) and bursts that stop 1.2 periods earlier, and it moves no split
by more than 0.001 %. The present bench adds the integration, which moves the split towards Gear
at 0.5 ps on the same deck (48.80 and 49.71 %), and one ±3σ code at the end of the span by one.

At ss the whole bench was run with the bench before and with the Gear copy
(``tools/bench-run ss RUNDIR benches/strobe.sh --wires 1``), and with the present bench
(``signoff sim signoff/tisdq.toml strobe --corner ss``), all from the schematic. The bench before
gave the figures of the clean-clone CI run of b5fdc7b again. Each entry is the code, the first and
the last data period's split:

==============  ===================  ===================  ===================
Burst at ss     Bench before         Gear at 1 ps         Present bench
==============  ===================  ===================  ===================
40 %, dly 0     100, 47.46, 49.02 %  100, 47.46, 49.02 %  100, 47.53, 49.06 %
45 %, dly 511   92, 49.74, 52.05 %   92, 49.74, 52.05 %   90, 48.16, 50.58 %
50 %, dly 256   76, 47.83, 49.55 %   76, 47.83, 49.55 %   76, 47.84, 49.54 %
55 %, dly 0     52, 47.71, 49.71 %   52, 47.71, 49.71 %   52, 47.66, 49.64 %
60 %, dly 511   40, 47.45, 50.62 %   40, 47.46, 50.62 %   40, 47.34, 50.55 %
cpu_s           814                  709                  501
==============  ===================  ===================  ===================

The Gear copy moves no split by more than 0.001 %. With the integration, where the code is the
same, the split moves by −0.11 to +0.07 %. At 45 % and dly 511 the table moved by at most
0.13 %, which moved the crossing by 0.2 codes, and the loop then ended at the bottom of its
dither of one code either side of the crossing instead of the top.

Run time
--------

The five bursts took three fifths of the bench and the calibration deck most of the rest. Each
burst's first 1.1 ns (high impedance, the channel delay and the static preamble) belong to the read,
so the cuts below look for work that no figure sees. Each was compared with the bench before on the
same cells, and a cut that moved a split by more than 0.05 % or any code was not taken.

.. list-table:: Cuts of run time and their comparisons (schematic)
   :header-rows: 1
   :widths: 34 32 26 8

   * - Cut
     - Comparison
     - Before, after
     - Taken
   * - every deck keeps only the vectors it writes (``save`` ahead of ``tran``)
     - ff burst of 60 % at dly 511 from the bench before, ``ngspice -b`` on the deck both ways
     - 73.3, 60.6 CPU s, written waveforms equal
     - yes
   * - the 24 demux clock gate copies as MOS loads of their fins (12 n and 12 p on each buffer
       output)
     - the same deck
     - CK rises within 0.001 ps, splits within 0.001 %, 57.9 CPU s
     - yes
   * - the samplers as their clock gates alone, as MOS loads
     - the same deck
     - CK rises up to 13 ps late, first data period's split 48.78, 56.36 %
     - no
   * - calibration dly segments of 7 periods, read over periods 4 to 6
     - ``tools/bench-run ss RUNDIR benches/strobe.sh --wires 1 --duties "40 60" --pairs
       "40:0 60:511"``
     - calibration split at 60 %, dly 511: 42.60, 42.82 %
     - no

The sampler's latch and tail nodes shape the load that its clock gates put on CK, so whole samplers
stay. The shorter dly segment reads the ss path before it has settled from the dly change. The
cut-down ss run, which held the two cuts that were taken as well, kept every code, moved the burst
splits by at most 0.0003 % and the CK duty at dly 256 by at most 0.002 %, and took 185 CPU s against
212 with the bench before.

The CPU time of each deck below comes from ``signoff sim signoff/tisdq.toml strobe --corner
CORNER`` at each corner, and each entry gives the CPU s before and after the cuts. Both sets of runs
shared the machine with five other ngspice jobs, where one deck can take up to a third more CPU from
one run to the next.

======  ========  =======  ===========  =======  ===========  =========
Corner  detector  pads     calibration  table    five bursts  cpu_s
======  ========  =======  ===========  =======  ===========  =========
tt      20 / 17   17 / 14  143 / 116    30 / 27  320 / 270    534 / 447
ss      18 / 20   21 / 17  114 / 105    27 / 22  316 / 242    501 / 410
ff      26 / 19   21 / 14  172 / 115    32 / 26  336 / 275    591 / 454
======  ========  =======  ===========  =======  ===========  =========

In those runs the bench stayed within 450 CPU s at tt and ss. At ff the burst of 55 % at dly 0
found no operating point from its ``.nodeset``, with the MOS loads' internal drain nodes among those
that ngspice named singular, and ran again from the same levels as ``.ic``. That cost about
10 CPU s, so ff stayed 4 CPU s above 450 in this run. In the clean-clone CI run of commit 8f78dd6, where
every bench and corner ran side by side, the bench took 557, 533 and 593 CPU s at tt, ss and ff
against its budget of 500 (signoff/pending, strobe-cpu).

Results
-------

Every figure below comes from the schematic, from the strobe bench in the clean-clone CI run of
commit 8f78dd6 (``signoff run``). The codes are the nominal, +3σ and −3σ comparators' at the
pair's dly code, and the margin is the smallest distance of the three from an end of the span.

======  =============  ===============  ======  ========  ========  ================
Corner  Input, dly     Codes            Margin  First     Last      Lowest, highest
======  =============  ===============  ======  ========  ========  ================
tt      40 %, 0        92 / 92 / 92     35      49.03 %   49.46 %   49.03, 49.47 %
tt      45 %, 511      78 / 78 / 78     49      49.34 %   49.92 %   49.34, 49.93 %
tt      50 %, 256      60 / 61 / 61     60      49.30 %   49.88 %   49.30, 49.91 %
tt      55 %, 0        44 / 44 / 44     44      49.23 %   49.81 %   49.23, 49.82 %
tt      60 %, 511      28 / 28 / 28     28      48.81 %   49.75 %   48.81, 49.76 %
ss      40 %, 0        100 / 99 / 99    27      48.31 %   49.62 %   48.31, 49.64 %
ss      45 %, 511      90 / 91 / 90     36      48.68 %   50.75 %   48.68, 50.75 %
ss      50 %, 256      76 / 75 / 75     51      48.12 %   49.66 %   48.12, 49.68 %
ss      55 %, 0        52 / 52 / 51     51      47.60 %   49.33 %   47.60, 49.34 %
ss      60 %, 511      40 / 41 / 41     40      46.79 %   49.46 %   46.79, 49.46 %
ff      40 %, 0        94 / 95 / 95     32      49.45 %   49.81 %   49.45, 49.85 %
ff      45 %, 511      76 / 77 / 77     50      49.20 %   49.72 %   49.20, 49.74 %
ff      50 %, 256      58 / 58 / 58     58      49.64 %   50.68 %   49.64, 50.79 %
ff      55 %, 0        36 / 36 / 36     36      48.77 %   49.75 %   48.77, 49.77 %
ff      60 %, 511      20 / 20 / 20     20      49.17 %   49.95 %   49.17, 49.97 %
======  =============  ===============  ======  ========  ========  ================

The split lies between 48.81 and 49.93 % at tt, 46.79 and 50.75 % at ss, and 48.77 and 50.79 % at
ff. All five input duties are corrected at every corner (path_gain 1.21, 1.71 and 1.05 at tt, ss
and ff), and no loop comes nearer than 20 codes to an end of the span of 0 to 127. The ±3σ
thresholds are 48.16 and 51.84 % CK duty at tt, 48.19 and 51.93 % or 48.07 and 51.69 % at ss, and
48.25 and 51.75 % at ff, so the chop places a loop's two phase codes either side of the offset, and
the three comparators land within one code of each other.

The split climbs through every burst, by 0.4 to 0.9 points at tt, 0.4 to 1.0 points at ff and 1.3
to 2.7 points at ss, because the long channel's slow tail keeps the pad duty moving after the
4-period toggling preamble. The loop trains on a continuous read in which the tail has died out, so
the first data periods of a burst read low, most at ss, where the path behind dcc has a gain of 1.7.

Failures met
------------

- Bursts at tt sat 0.5 to 1.6 points above 50 % with the first real-path calibration, because the
  pad period was recorded 8 periods after a step from the static preamble. The pad deck now starts
  from high impedance and steps the duty by 5 % at a time.
- The calibration at 55 % and dly 256 read a CK duty of 67.8 %, because a dly code changed at a
  segment boundary while the last read edges were still in the line. A dly code now changes 2
  periods into its segment, after those edges have passed dly.
- The 60 % loops ran into code 12 at tt, because the channel and rxdqs took a 60 % strobe to 63.9 %
  at gout. rxdqs now equalises the channel with a source-degenerated PMOS pair (61.4 % at tt).
- A loop ran to the span's end on a table whose codes all lay above the code it needed. The table
  now holds codes around the prediction at every dly code of the duty's pairs.
- The calibration took 348 CPU s at tt against 162 by the sizing rule, because PWL pad sources set
  a breakpoint every 2 ps. Behavioural pad sources set none.
- Every ss window was one period late, because en rose one period before the first edge and the
  gate needs 193 ps at ss. en now rises at the middle of the static preamble, and the bench fails
  on a late gate.
- The ff pad and detector decks ran again at smaller steps, and the table deck four more times,
  because of nets without capacitance and dcc copies that started from a high input (see above).
- Gear integration at 1 ps read the split up to 0.22 % high. The decks now integrate
  trapezoidally at 1.5 ps.

Missed rows and attempts
------------------------

The lower split limit (sch_duty_min_pct at least 48 %) is missed at ss. Its best figure is 46.79 %
in the CI run of Results, in the first data period of the 60 % burst at dly 511, and the first
period of the 55 % burst reads 47.60 %. The slow crossing at −40 °C (ss devices, 0.665 V, passives
at 1.2), which the bench does not run, misses it in the same first data periods. The upper limit
is met at every corner, with 50.79 % at ff and 50.75 % at ss. One code moves the 45 % burst at
dly 511 by about 0.6 points at ss.

.. list-table:: Attempts at the lower split limit at ss
   :header-rows: 1
   :widths: 36 20 44

   * - Tried
     - Figure at ss
     - Why it falls short
   * - rxdqs with a 3 kΩ, 30 fF source-degenerated PMOS pair (``signoff sim signoff/tisdq.toml
       strobe --corner ss``)
     - 47.34 %
     - the burst still climbs by 1.5 to 3.2 points, and the path behind dcc raises the drift
   * - degeneration of 6 kΩ with 20 fF and of 10 kΩ with 12 fF, on the ss check deck of the 50 %
       burst at dly 256
     - 48.09 and 48.02 % CK duty in the first data period, against 47.86 % with 3 kΩ
     - rxdqs's output still climbs by 0.65 points, so the zero does not reach the slow part of
       the tail
   * - a dly with one blend for each strobe edge and 4-fin select drivers, tried on the block
       (dly note); none kept its boundary steps within 284 devices, so the bench ran again at ss
       with the present dly (``signoff sim signoff/tisdq.toml strobe --corner ss``, before the
       two-fin dsk and the thirteen-stage dcc)
     - 47.45 % lowest, 52.05 % highest
     - the first data periods still read low with the channel's tail, and at ss dly moves the CK
       duty by 3.5 to 4.3 points between codes 0 and 256

The number of corrected input duties (sch_duty_inputs at least 5) is met at every corner. It was
missed at ff while the loop's span was 12 to 115, because one chop-phase code of each ±3σ loop at
55 and 60 % input left the span. The thirteen-stage dcc keeps its pulse over the whole code at tt,
ss and ff, so the span is 0 to 127.

Known gaps
----------

- Only five of the fifteen pairs of input duty and dly code are read on the real path by default.
  ``--pairs`` runs the others.
- Only BL16 is read. The later periods of a BL32 burst and a read that follows another after its
  postamble are not judged, although the split still climbs at the end of each burst.
- Only the nominal comparator's code is read on the real path.
- The codes are trained and checked at one corner, and no code is held across a move of
  temperature or supply.
- The loop's span is the whole code, 0 to 127. dcc keeps its pulse there at tt, ss and ff, but it
  loses end codes at the crossings ss_cold, tt_rc_high and ff_rc (dcc note).
- The stand-in runs the logic's algorithm on a measured table, and the Verilated duty_loop is not
  run in the loop.
