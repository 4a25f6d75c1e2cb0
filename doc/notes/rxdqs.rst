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

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Devices
     - Fins
     - Reason
   * - PMOS pair, tail
     - 30, 48 (240 uA nominal from a local mirror on nbias)
     - gain in the long mode, where the NMOS pair is nearly off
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
     - 35.57
     - −4.20
     - −0.53
   * - 40
     - ss
     - 40.32
     - 35.76
     - 35.77
     - −4.56
     - +0.01
   * - 40
     - ff
     - 40.26
     - 36.04
     - 35.33
     - −4.22
     - −0.71
   * - 50
     - tt
     - 50.18
     - 49.18
     - 49.14
     - −1.00
     - −0.04
   * - 50
     - ss
     - 50.14
     - 49.23
     - 49.69
     - −0.92
     - +0.46
   * - 50
     - ff
     - 50.17
     - 48.96
     - 48.70
     - −1.21
     - −0.26
   * - 60
     - tt
     - 60.05
     - 62.18
     - 62.59
     - +2.13
     - +0.41
   * - 60
     - ss
     - 60.14
     - 62.76
     - 63.62
     - +2.62
     - +0.86
   * - 60
     - ff
     - 60.01
     - 61.79
     - 61.99
     - +1.78
     - +0.20

The 45 % and 55 % rows of the same runs lie between their neighbours. Over 40 to 60 % the share of
rxdqs is −0.53 to +0.41 % at tt, +0.01 to +0.86 % at ss and −0.71 to +0.20 % at ff. Most of it
is a shortening of the short half-period that grows with its distance from 50 %, which the second
stage adds. At the pins the lines swing 0.029 to 0.32 V at tt, 0.026 to 0.27 V at ss and 0.038 to
0.36 V at ff.

.. list-table:: Short mode, duty in % (benches/unit/rxdqs_duty.sh CORNER short, schematic)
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
     - 39.64
     - 38.42
     - 38.15
     - −1.21
     - −0.27
   * - 40
     - ss
     - 39.18
     - 37.58
     - 37.13
     - −1.60
     - −0.45
   * - 40
     - ff
     - 39.86
     - 38.84
     - 38.74
     - −1.02
     - −0.10
   * - 50
     - tt
     - 49.99
     - 49.99
     - 49.75
     - −0.00
     - −0.24
   * - 50
     - ss
     - 49.90
     - 49.92
     - 49.49
     - +0.02
     - −0.43
   * - 50
     - ff
     - 50.00
     - 49.98
     - 49.92
     - −0.02
     - −0.07
   * - 60
     - tt
     - 60.33
     - 61.59
     - 61.37
     - +1.27
     - −0.23
   * - 60
     - ss
     - 60.78
     - 62.41
     - 61.99
     - +1.63
     - −0.43
   * - 60
     - ff
     - 60.11
     - 61.20
     - 61.16
     - +1.09
     - −0.04

With every wire load doubled (``benches/unit/rxdqs_duty.sh tt long RUNDIR 2``) the share of
rxdqs at tt is −0.61, −0.09 and +0.38 % at 40, 50 and 60 %. The doubled-wire run was made at tt
only.

In the short mode the share of rxdqs is −0.22 to −0.27 % at tt, −0.39 to −0.47 % at ss and −0.04
to −0.10 % at ff.

The supply current is 743, 628 and 921 uA in the long mode and 750, 617 and 934 uA in the short mode
at tt, ss and ff (0.52 mW in the long mode at tt).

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
     - 50.44
     - 18.4
     - 747
   * - ss, 0 to 0.39 V
     - 50.29
     - 23.0
     - 621
   * - ff, 0 to 0.39 V
     - 50.19
     - 15.1
     - 927
   * - tt, 0 to vdd
     - 49.61
     - 17.4
     - 753

benches/unit/rxdqs_bw_tb.sp drives two receivers through 25 ohm at the long-mode common mode of
0.195 V, one with a 1 GHz tone and one with a 14 GHz tone of 10 mV peak differential. It compares
the peak-to-peak of ap − an in the two. The first stage falls by no more than 1.92 dB at 14 GHz,
so its −3 dB point lies above 14 GHz at every corner.

.. list-table:: First stage at the long-mode common mode (``tools/spice-run CORNER benches/unit/rxdqs_bw_tb.sp``, schematic)
   :header-rows: 1

   * - Corner
     - Gain at 1 GHz
     - Change at 14 GHz (dB)
   * - tt
     - 1.24
     - −1.67
   * - ss
     - 0.81
     - −1.17
   * - ff
     - 1.59
     - −1.92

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
   * - Timestep too small at node iref at ff
     - the kit's FinFET model loses convergence with a 1 ps maximum step
     - the channel decks run at a 0.5 ps maximum step
   * - ``.ac`` found no operating point for the receiver, even with the inputs 0.3 V apart
     - not traced, while the transient of the same circuit starts without trouble
     - the bandwidth is taken from two tones in a transient
