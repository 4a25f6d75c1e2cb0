rxdqs
=====

rxdqs compares DQS_t with DQS_c and gives a full-swing strobe for the gate. It has two stages and
a buffer. The first stage is a differential pair of each type, an NMOS pair for the short mode's
mid-rail common mode and a PMOS pair for the long mode's 0.19 V common mode, summed into one pair
of Thevenin loads. A cross-coupled NMOS pair with its own tail sits on the same loads and lifts
the gain. The second stage is a self-biased complementary amplifier (the Bazes receiver) driven by
the first stage's outputs an and ap. Its tails take their gate voltage from the ap side, so they
follow the common mode of an and ap and the output node ob moves with an − ap alone. Two inverters
then drive the gate. out is high while inp is above inn.

Because neither stage slices a single line against a fixed trip point, a duty error at the DRAM,
which moves the average of each line, leaves the crossing of inp and inn where it is.

The PMOS pair is source-degenerated. Each side has its own tail, and 3 kohm in parallel with
30 fF joins the two sources, which places a zero near 1.8 GHz and halves the gain at low frequency
against the gain at 6 GHz. The long channel keeps a strobe's low-frequency content and attenuates
its fundamental, so a 40 % strobe reaches the pins at about 36 % and the differential baseline
still moves for tens of periods after a static preamble. The degenerated pair equalises both, and
the duty at out lies much closer to the duty at the DRAM than the duty at the pins does.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Devices
     - Fins
     - Reason
   * - PMOS pair, tails
     - 30, 24 on each side (240 uA nominal in all from a local mirror on nbias)
     - gain in the long mode, where the NMOS pair is nearly off
   * - degeneration (Rdeg, Cdeg)
     - 3 kohm, 30 fF between the PMOS sources
     - zero near 1.8 GHz, low-frequency gain about half the 6 GHz gain
   * - NMOS pair, tail
     - 12, 16 (about 80 uA on nbias)
     - the short mode swings the pins nearly rail to rail, and a small current keeps an and ap near
       their long-mode level
   * - loads
     - 1.4 kohm to vdd and 1.4 kohm to vss on each side (700 ohm to vdd/2)
     - first pole well above 14 GHz
   * - cross-coupled pair, tail
     - 10 each, 24 (about 120 uA on nbias)
     - negative conductance on the loads, which lifts the long-mode gain
   * - second-stage tails, pairs
     - 24 PMOS and 16 NMOS, 16 PMOS and 12 NMOS
     - the pairs load the first stage, so they are kept small
   * - buffer inverters
     - 6/6 and 8/8
     - equal NMOS and PMOS fins rise and fall alike, as the device tables show for LVT fins

The nbias port feeds the first-stage tails, the local PMOS mirror and the cross-coupled pair's
tail. The second stage needs no bias.

A tail on the cross-coupled pair matters. A pair biased by its gate voltage alone draws a current
set by the level of an and ap and by the threshold, so its gm times R rises from ss to ff, and at
ff it gave a gain of 1.9 with 2.5 dB of droop at 14 GHz. With a tail from nbias, gm follows the
tail current and the spread of the gain over the corners is smaller.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Levels
   * - inp, inn
     - input
     - DQS_t and DQS_c at the controller pads, 0 to 0.39 V at DC in the long mode, 0 to vdd in
       the short mode
   * - out
     - output
     - full-swing CMOS, high while inp is above inn, drives the gate's dqs input
   * - nbias
     - input
     - bias rail from the bias block
   * - vdd, vss
     - supply
     -

Duty through the channel
------------------------

benches/unit/rxdqs_channel_tb.sp drives the DQS pair from two drv40 through DRAM pads, the long DQS
channel (build/channels/chan_long_dqs.sp, built by ``make channels``), controller pads and term
with en high, into rxdqs, 0.15 fF of wire and a 4/6-fin inverter for the gate input. The strobe
runs 4 periods at 50 %, then 8 periods at each of 40, 45, 50, 55 and 60 %, then 4 periods at 50 %.
benches/unit/rxdqs_short_tb.sp is the same run through the short channel with the termination
off. Each deck writes nt − nc, ft − fc and out to a table.

You run a deck and measure it with::

    benches/unit/rxdqs_duty.sh CORNER long|short RUNDIR [WIRES]

The script runs the deck through ``tools/spice-run``, checks that it reached 8.5 ns, and takes the
duty of each signal with ``tisdq-meas duty`` over exactly 4 whole periods of each segment, from the
segment's fourth period on, at the DRAM pads (crossing of nt and nc), at the receiver pins
(crossing of ft and fc) and at out (vdd/2). The channel's share is the duty at the pins minus the
duty at the DRAM pads (drivers, pads, channel and termination), and the share of rxdqs is the duty
at out minus the duty at the pins. The script fails when a window does not hold 4 whole periods.

.. list-table:: Long mode, duty in % (benches/unit/rxdqs_duty.sh CORNER long, schematic)
   :header-rows: 1

   * - Source duty
     - Corner
     - DRAM pads
     - Pins
     - out
     - Channel share
     - rxdqs share
   * - 40
     - tt
     - 40.30
     - 36.10
     - 38.69
     - −4.20
     - +2.59
   * - 40
     - ss
     - 40.32
     - 35.76
     - 39.83
     - −4.56
     - +4.07
   * - 40
     - ff
     - 40.26
     - 36.04
     - 37.68
     - −4.22
     - +1.63
   * - 50
     - tt
     - 50.18
     - 49.18
     - 49.41
     - −1.00
     - +0.23
   * - 50
     - ss
     - 50.14
     - 49.23
     - 49.98
     - −0.92
     - +0.75
   * - 50
     - ff
     - 50.17
     - 48.96
     - 49.11
     - −1.21
     - +0.16
   * - 60
     - tt
     - 60.05
     - 62.18
     - 60.10
     - +2.12
     - −2.08
   * - 60
     - ss
     - 60.14
     - 62.76
     - 60.12
     - +2.62
     - −2.64
   * - 60
     - ff
     - 60.01
     - 61.79
     - 60.56
     - +1.78
     - −1.23

The 45 % and 55 % rows of the same runs lie between their neighbours. The channel moves a 40 %
strobe to about 36 % at the pins, and the degenerated pair brings it back to 38.7 % at tt, 39.8 % at
ss and 37.7 % at ff at out. A 60 % strobe reaches out at 60.1 %, 60.1 % and 60.6 %. The share of
rxdqs is now mostly of the opposite sign to the channel's. At the pins the lines swing 0.029 to
0.32 V at tt, 0.026 to 0.27 V at ss and 0.038 to 0.36 V at ff.

.. list-table:: Short mode at tt, duty in % (benches/unit/rxdqs_duty.sh tt short, schematic)
   :header-rows: 1

   * - Source duty
     - DRAM pads
     - Pins
     - out
     - rxdqs share
   * - 40
     - 39.64
     - 38.42
     - 38.49
     - +0.07
   * - 45
     - 44.78
     - 44.14
     - 43.94
     - −0.21
   * - 50
     - 49.99
     - 49.99
     - 49.52
     - −0.46
   * - 55
     - 55.21
     - 55.85
     - 55.13
     - −0.71
   * - 60
     - 60.33
     - 61.59
     - 60.61
     - −0.98

The short-mode run was made at tt only with the degenerated pair. The supply current is 743, 608
and 962 uA in the long mode at tt, ss and ff and 744 uA in the short mode at tt (0.52 mW in the
long mode at tt).

The doubled-wire run of the channel deck was not repeated with the degenerated pair.

Unit bench and bandwidth
------------------------

benches/unit/rxdqs_tb.sp drives a 50 % strobe at 6 GHz with 40 ps edges through 25 ohm and 200 fF
on each line. The short-mode row comes from the same deck with vhi set to vdd.

.. list-table:: 50 % input (``tools/spice-run CORNER benches/unit/rxdqs_tb.sp``, schematic)
   :header-rows: 1

   * - Corner and levels
     - Output duty (%)
     - Delay (ps)
     - Supply current (uA)
   * - tt, 0 to 0.39 V
     - 50.07
     - 14.3
     - 744
   * - ss, 0 to 0.39 V
     - 50.13
     - 20.5
     - 600
   * - ff, 0 to 0.39 V
     - 50.09
     - 9.5
     - 965

The short-mode row of the same deck (vhi at vdd) was not run with the degenerated pair.

benches/unit/rxdqs_bw_tb.sp drives two receivers through 25 ohm at the long-mode common mode of
0.195 V, one with a 1 GHz tone and one with a 14 GHz tone of 10 mV peak differential. It compares
the peak-to-peak of ap − an in the two. With the degenerated pair the first stage gains more at
14 GHz than at 1 GHz at every corner, so its −3 dB point lies above 14 GHz.

.. list-table:: First stage at the long-mode common mode (``tools/spice-run CORNER benches/unit/rxdqs_bw_tb.sp``, schematic)
   :header-rows: 1

   * - Corner
     - Gain at 1 GHz
     - Change at 14 GHz (dB)
   * - tt
     - 0.60
     - +3.88
   * - ss
     - 0.49
     - +2.46
   * - ff
     - 0.70
     - +4.56

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Through the long channel, out stuck at 0 for 40 % and 45 % strobes and at vdd for 60 %
       (first cut, tt)
     - each side was sliced by its own inverter against a fixed trip point, and a duty error moves
       each line's average, so one side never crossed
     - a second stage that responds to an − ap only
   * - A Bazes stage alone on the pins drew 62 uA and put out duty 13 to 19 % above the pin duty for 40 to 55 % strobes
       (long mode, tt)
     - at the 0.19 V common mode the NMOS pair is in weak inversion, so ob falls slowly
     - the summed first stage moves the common mode to mid-rail ahead of the Bazes stage
   * - out inverted
     - the second stage took its bias from the an side
     - bias from the ap side, output from the an side
   * - Receiver error from −0.6 to −2.9 % over the input duties (long mode, tt)
     - the first stage with 80 uA tails and 4.6 kohm and 4 kohm loads shortened the brief pulses
     - three times the tail current and a third of the load resistance
   * - Receiver share of −0.4 to −1.6 % in the long mode and −1.3 to −1.8 % in the short mode
       (second cut, all corners in the long mode, tt in the short mode)
     - buffers with 1.5 PMOS fins to each NMOS fin rose faster than they fell, and a first-stage
       gain of 0.64 to 0.93 left the second stage a small input
     - 6/6 and 8/8 buffers, which alone left about −0.7 to +0.5 % at tt, and the cross-coupled pair
       on the loads, which took the first-stage gain to 0.81, 1.24 and 1.59 at ss, tt and ff
   * - Second-stage tails of 96 and 64 fins took the long-mode share at tt to −1.75 % at 40 %
     - the tail gates load the bias node ba
     - tails of 24 and 16 fins
   * - Short-mode share of −1.0 to −1.2 % at tt with the cross-coupled pair in place
     - the 240 uA NMOS tail pulled an and ap about 60 mV below their long-mode level, and the second
       stage's duty error follows that level
     - an 80 uA NMOS tail and a 12-fin NMOS pair
   * - The duty read by ``.meas avg`` of a 0-or-1 flag was up to 0.1 % off, enough to hide a change of
       design
     - the average interpolates the step between two time points
     - the table from the deck is measured on interpolated crossings by ``tisdq-meas duty``
   * - A second ``tran`` in the same ngspice session stopped at its first point on node iref, and the
       table left from the first run was read in its place
     - the deck had a ``.tran`` line and a ``.control`` section that ran the transient again
     - the transient runs only from the ``.control`` section, and the script deletes the table
       before each run
   * - A 60 % strobe reached gout at 63.9 % at tt, and the duty loop ran into the end of the dcc
       span there (strobe bench)
     - the long channel keeps the strobe's mean level and attenuates its fundamental, and the
       receiver passed that error on
     - source degeneration of the PMOS pair, 3 kohm with 30 fF, which lowers the low-frequency
       gain to about half the 6 GHz gain (gout at 61.4 % at tt)
   * - The duty at out climbs by 0.8 points over the 8 data periods of a BL16 burst at ss
     - the channel's slow tail after the static preamble (pad duty 48.6 % in the first data period
       against 49.8 % in the last, 50 % input)
     - not mended: the degenerated pair halves it, and degeneration of 6 or 10 kohm took it only
       to 0.65 points (strobe note)
   * - Timestep too small at node iref at ff
     - the kit's FinFET model loses convergence with a 1 ps maximum step
     - the channel decks run at a 0.5 ps maximum step
   * - ``.ac`` found no operating point for the receiver, even with the inputs 0.3 V apart
     - not traced, while the transient of the same circuit starts without trouble
     - the bandwidth is taken from two tones in a transient
