rxdqs
=====

rxdqs compares DQS_t with DQS_c and gives a full-swing strobe for the gate. It has two stages and
a buffer. The first stage is a differential pair of each type, an NMOS pair for the short mode's
mid-rail common mode and a PMOS pair for the long mode's 0.19 V common mode, summed into one pair
of Thevenin loads. The second stage is a self-biased complementary amplifier (the Bazes receiver)
driven by the first stage's outputs an and ap. Its tails take their gate voltage from the ap side,
so they follow the common mode of an and ap and the output node ob moves with an − ap alone. Two
inverters then drive the gate. out is high while inp is above inn.

Because neither stage slices a single line against a fixed trip point, a duty error at the DRAM,
which moves the average of each line, leaves the crossing of inp and inn where it is. The
receiver's own duty error is a small negative offset that is nearly the same for every input duty.

Sizes
-----

The NMOS tail has 48 fins on nbias and the PMOS tail 48 fins on a local mirror from nbias, about
240 uA each by the mirror ratio. The input pairs have 24 NMOS and 30 PMOS fins, the extra PMOS
fins making up for the weaker PMOS fin. Each load is 1.53 kohm to vdd and 1.33 kohm to vss, which
is 710 ohm to 0.33 V. The loads keep an and ap near mid-rail in both modes, where the second stage
has both its pairs on, and keep the first pole well above 14 GHz. The first stage gains less than
one in the long mode, so the second stage carries the gain. The second stage has 24 and 16 tail
fins and 12 and 8 pair fins, 1.5 PMOS fins to each NMOS fin for equal rise and fall. The buffer
inverters have 6/9 and 8/12 fins.

The nbias port feeds both first-stage tails. The second stage needs no bias.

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
with en high, into rxdqs and a 4/6-fin inverter for the gate input. The strobe runs 4 periods at
50 %, then 8 periods at each of 40, 45, 50, 55 and 60 %, then 4 periods at 50 %. Each duty is the
average of a bench-side flag over 4 whole periods in the middle of its segment: nt − nc at the
DRAM, ft − fc at the receiver pins and out against vdd/2. last_rise finds the 48th rising edge of
out, so a stuck or missing edge fails it. benches/unit/rxdqs_short_tb.sp is the same run through
the short channel with the termination off.

.. list-table:: Long mode, duty at the receiver pins and at out (%)
   :header-rows: 1

   * - At the DRAM
     - tt pins
     - tt out
     - ss pins
     - ss out
     - ff pins
     - ff out
   * - 40
     - 36.1
     - 34.5
     - 35.8
     - 34.2
     - 36.0
     - 34.3
   * - 45
     - 42.7
     - 41.2
     - 42.6
     - 41.2
     - 42.4
     - 40.9
   * - 50
     - 49.2
     - 48.3
     - 49.3
     - 48.3
     - 48.9
     - 48.0
   * - 55
     - 55.6
     - 54.9
     - 56.1
     - 55.2
     - 55.3
     - 54.6
   * - 60
     - 62.2
     - 61.8
     - 62.7
     - 62.3
     - 61.9
     - 61.3

The receiver's own error (out minus pins) is −0.4 to −1.5 % at tt, −0.4 to −1.6 % at ss and −0.6
to −1.6 % at ff. It is largest at 40 %, where the high pulse is shortest. At the pins the lines swing
0.029 to 0.32 V at tt, 0.026 to 0.27 V at ss and 0.038 to 0.36 V at ff.

.. list-table:: Short mode at tt, duty at the receiver pins and at out (%)
   :header-rows: 1

   * - At the DRAM
     - Pins
     - out
   * - 40
     - 38.5
     - 36.7
   * - 45
     - 44.4
     - 42.6
   * - 50
     - 50.0
     - 48.2
   * - 55
     - 55.6
     - 54.4
   * - 60
     - 61.5
     - 60.0

In the short mode the error is −1.3 to −1.8 %.

The supply current at tt is 705 uA in the long mode and 758 uA in the short mode (0.49 mW and
0.53 mW). It is 594 uA at ss and 880 uA at ff in the long mode.

Unit bench and bandwidth
------------------------

benches/unit/rxdqs_tb.sp drives a 50 % strobe at 6 GHz with 40 ps edges through 25 ohm and 200 fF
on each line. The short-mode row comes from the same deck with vhi set to vdd.

.. list-table:: 50 % input (benches/unit/rxdqs_tb.sp)
   :header-rows: 1

   * - Corner and levels
     - Output duty (%)
     - Delay (ps)
     - Supply current (uA)
   * - tt, 0 to 0.39 V
     - 49.96
     - 20.1
     - 723
   * - ss, 0 to 0.39 V
     - 49.84
     - 24.5
     - 603
   * - ff, 0 to 0.39 V
     - 49.61
     - 16.9
     - 897
   * - tt, 0 to vdd
     - 48.20
     - 19.4
     - 762

benches/unit/rxdqs_bw_tb.sp drives two receivers through 25 ohm at the long-mode common mode of
0.195 V, one with a 1 GHz tone and one with a 14 GHz tone of 10 mV peak differential. It compares
the peak-to-peak of ap − an in the two. The first stage falls by no more than 0.6 dB at 14 GHz,
so its −3 dB point lies above 14 GHz at every corner.

.. list-table:: First stage at the long-mode common mode (benches/unit/rxdqs_bw_tb.sp)
   :header-rows: 1

   * - Corner
     - Gain at 1 GHz
     - Change at 14 GHz (dB)
   * - tt
     - 0.80
     - −0.51
   * - ss
     - 0.64
     - −0.38
   * - ff
     - 0.93
     - −0.59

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
   * - Timestep too small at node iref at ff
     - the kit's FinFET model loses convergence with a 1 ps maximum step
     - the channel decks run at a 0.5 ps maximum step
   * - ``.ac`` found no operating point for the receiver, even with the inputs 0.3 V apart
     - not traced, while the transient of the same circuit starts without trouble
     - the bandwidth is taken from two tones in a transient
