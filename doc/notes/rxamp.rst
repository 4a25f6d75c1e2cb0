rxamp, the DQ receiver
======================

rxamp compares the DQ pad with the bench Vref and drives the two StrongARM samplers with a
differential signal whose common mode suits their NMOS inputs. The pad reaches the amplifier
through a series transmission gate. While cal is high that gate opens and a shunt gate ties the
amplifier input to vref, so the samplers can be trimmed against the receiver's own offset with the
termination still in place.

Because the input common mode runs from 0.15 V (long mode) to 0.40 V (short mode), the receiver
carries a PMOS and an NMOS pair. A current switch (Nsw, gate at 0.39 vdd from a resistor divider)
shares one PMOS tail between them. Below about 0.27 V at tt the tail current flows through the
PMOS pair, and above it Nsw takes the current and a 1:1 mirror hands it to the NMOS pair's tail.
The PMOS pair cannot drive the outputs directly, because its drains would have to sit below its
gate plus a threshold. Its currents are therefore folded onto the opposite outputs through
degenerated NMOS mirrors that run at about 1 µA a fin, which keeps their input nodes below 0.30 V. The NMOS pair drives the outputs directly.

Each output is loaded by a PMOS whose gate sits on the output common mode, sensed by two
3 kΩ resistors, and by a 3 kΩ resistor to vdd. For differential signals the PMOS loads are
current sources, so the gain is set by the resistors. For the common mode they act as diodes, so
the output common mode stays between 0.40 V and 0.47 V whichever pair carries the current.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Use
   * - pad
     - in
     - DQ pad, after pad and term
   * - vref
     - in
     - reference from the bench (long mode: middle of the pad levels, short mode: vdd/2)
   * - cal
     - in
     - full-swing control, high for offset trim
   * - outp
     - out
     - rises when pad is above vref, to the inp of both samplers
   * - outn
     - out
     - falls when pad is above vref, to the inn of both samplers
   * - nbias
     - in
     - shared NMOS bias rail (5 µA a fin)
   * - vdd
     - supply
     - 0.7 V
   * - vss
     - supply
     - ground

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Devices
     - Size
     - Reason
   * - Nsern, Nserp
     - 8 fins
     - about 1 kΩ on, so the pole at the amplifier input sits near 50 GHz
   * - Nshn, Nshp
     - 4 fins
     - hold the input at vref during cal, no signal current
   * - Ntailp
     - 100 fins
     - about 430 µA at tt from the local PMOS rail (Npbn, Npbp at the reference density)
   * - Ninpp, Ninpr
     - 96 fins
     - offset, and a saturation voltage low enough for a 0.15 V input at ss
   * - Nfda to Nfmb, Rsda to Rsmb
     - 192 fins, 100 Ω
     - low gate voltage for PMOS pair headroom, degeneration halves the mirror offset share
   * - Nsw
     - 64 fins
     - takes the tail once the inputs rise above vsw
   * - Nswd, Ntailn
     - 32 fins
     - 1:1 copy of the switched current into the NMOS tail
   * - Ninnp, Ninnr
     - 32 fins
     - offset in the short mode
   * - Nlup, Nlun
     - 80 fins
     - set the output common mode near 0.42 V at tt
   * - Rvp, Rvn, Rcmp, Rcmn
     - 3 kΩ
     - set the gain, sense the common mode, and take part of the load current off the PMOS loads

Running the testbench
---------------------

You run the unit testbench at one corner with::

    tools/spice-run tt benches/unit/rxamp_tb.sp work/<yours>/rxamp_tt

The deck holds two receivers on the shared bias. The long-mode one sees a 50 Ω source, pad and
termination (en high), with the source set to put about 0.39 V on the pad at tt and vref at the
middle of the pad levels found by an operating point. The short-mode one sees the same source
swinging 0 to vdd on an unterminated pad, with vref at vdd/2. Each output pair carries two sampler
inputs and 0.15 fF of wire. A sampler input is the gate of its 8-fin input device on each side and
the passive network behind it: the two 25 kΩ sense resistors to the sensed common mode, and the
trim bias of tp and tn with both ladders at code 32 (vdd/2 behind 20 kΩ), on a supply of its own so
that the bias current figure holds the bias block alone. The deck prints
its progress as ``rxamp_tb:`` lines and its figures as ``name = value``. Check that
``tran_end_ps`` is 4666.6 before you use the transient figures.

Results
-------

Figures from ``benches/unit/rxamp_tb.sp`` (schematic, wires = 1), one ``tools/spice-run`` at each
corner with the sampler input networks in place. Against the earlier loads of bare gates, the
25 kΩ sense resistors take the gain down by about 9 % (4.07 to 3.71 at tt) and raise the
bandwidth by about 7 %. Gain and bandwidth are
(outp − outn)/(pad − vref) in an ac run at the mode's operating point. The common-mode sweep
drives the unterminated pad and vref together from 0.15 V to 0.40 V and keeps the worst point.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - long mode gain (long_gain)
     - 3.71
     - 3.01
     - 4.14
   * - long mode −3 dB (long_bw_ghz), GHz
     - 14.8
     - 12.4
     - 17.8
   * - short mode gain (short_gain)
     - 3.65
     - 3.16
     - 3.84
   * - short mode −3 dB (short_bw_ghz), GHz
     - 11.8
     - 10.3
     - 13.8
   * - lowest gain over 0.15 V to 0.40 V (cm_gain_min)
     - 3.16
     - 2.62
     - 3.38
   * - lowest −3 dB over 0.15 V to 0.40 V (cm_bw_min_ghz), GHz
     - 9.9
     - 8.6
     - 11.8
   * - output common mode over the sweep, V
     - 0.409 to 0.456
     - 0.399 to 0.451
     - 0.432 to 0.472
   * - offset sigma, input-referred, worst common mode (offset_sigma_mv), mV
     - 3.68
     - 4.05
     - 3.43
   * - receiver supply current, long mode (long_idd_ma), mA
     - 0.91
     - 0.82
     - 0.99
   * - receiver supply current, short mode (short_idd_ma), mA
     - 0.65
     - 0.64
     - 0.71
   * - receiver and whole bias block (long_power_mw), mW
     - 0.66
     - 0.57
     - 0.75
   * - delay, pad crossing to output crossing, long mode, ps
     - 13.5
     - 15.4
     - 11.6
   * - worst bit of the 12 Gb/s pattern at the sampling point, long mode, mV
     - 411
     - 363
     - 387
   * - output swing with cal high and the pad toggling, short mode, mV pk-pk
     - 0.77
     - 0.59
     - 0.71

The bit figures come from a 24-bit pattern with isolated ones and runs of five, driven straight
onto the pad with 15 ps edges and no channel, so they show that the receiver settles within a UI.
They are not the eye of the specification. With full-swing inputs the single-ended outputs move
between 0.13 V and 0.68 V, and the samplers must accept that range. With every wire load doubled
(wires = 2, tt, run with the earlier loads of bare gates) the long-mode bandwidth fell from
13.9 GHz to 13.4 GHz and the gain did not change.

Through the long channel
------------------------

A scratch deck, not kept in the project, drove PRBS7 from drv40 through each route with both
aggressors switching on their own seeds, into pad, termination (on for the long route only) and
rxamp with the same gate loads. Vref was the middle of the far-end levels on the long route and
vdd/2 on the short one. Over 115 bits the opening was taken at each sampling phase as the lowest
one minus the highest zero, with no jitter or noise added.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Opening
     - long, tt
     - long, ss
     - short, tt
   * - pad − vref, height
     - 182 mV
     - 145 mV
     - 502 mV
   * - pad − vref, width above 0 mV
     - 0.66 UI
     - 0.61 UI
     - 0.74 UI
   * - outp − outn, height
     - 588 mV
     - 333 mV
     - 858 mV
   * - outp − outn, width above 0 mV
     - 0.64 UI
     - 0.60 UI
     - 0.79 UI
   * - outp − outn, width above 60 mV
     - 0.59 UI
     - 0.53 UI
     - 0.77 UI

The receiver keeps the width of the pad eye and adds gain, so the eye at the sampler input is
limited by the channel rather than by rxamp. These are schematic figures from a short run
without sampler kickback. The eye of record comes from the lane bench.

Offset
------

The testbench estimates the offset from sensitivities. It shifts the threshold of each pair,
mirror and load device by 1 mV in turn, refers the change at the output to the input through the
dc gain, weights it by 15 mV/sqrt(nfin) and sums the squares. Tails, the current switch and the
switches add no differential error and are left out. At ss and a 0.15 V input the shares are about
1.5 mV for each PMOS pair device, 1.3 mV to 1.5 mV for each mirror device and 1.5 mV for each PMOS
load, which gives 4.05 mV. A scratch Monte-Carlo run with 40 seeds, every device of the receiver
mismatched, found sample sigmas of 3.6 mV to 4.1 mV (tt) and 4.0 mV to 4.3 mV (ss) in the long
mode and 2.2 mV to 2.7 mV in the short mode, in line with the estimate. That deck is not kept in
the project, and the offset bench with its fixed seeds is the check of record.

Problems met during design
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure
     - Cause and fix
   * - Gain of 0.1 to 0.9 at tt with both pairs on one Thevenin load near 0.53 V.
     - The PMOS pair drains sat far above gate plus threshold and the pair ran in triode. The PMOS
       pair currents are now folded through NMOS mirrors.
   * - With 16-fin fold mirrors the gain was 0.4 to 1.6 at tt.
     - The mirror input sat at 0.42 V, again above the PMOS pair's limit. The mirrors grew to 192
       fins.
   * - Output common mode 0.45 V to 0.56 V over the corners on resistor loads, moving with the
       input common mode.
     - The pull-down current changed with the share between the pairs, and the I·R drop also moved
       with the ±20 % resistor spread. The loads are now PMOS devices driven by the sensed common
       mode.
   * - Bandwidth stuck near 13 GHz while the amplifier alone reached 32 GHz.
     - The 2-fin series switch and the amplifier input made a 14 GHz pole. The switch now has 8
       fins.
   * - Long-mode offset sigma of 7.0 mV to 7.8 mV at tt.
     - Undegenerated mirrors and PMOS loads carrying the whole current each added about as much as
       the input pair. The mirrors were degenerated, 3 kΩ to vdd took part of the load current and
       the PMOS pair grew to 96 fins.
   * - Gain fell to 1.9 at a 0.15 V input once the mirrors had 300 Ω degeneration.
     - The drop lifted the mirror input to 0.39 V. Wider mirrors with 100 Ω keep the offset share
       and lower that node by about 100 mV.

Open points
-----------

The unit testbench loads the outputs with device gates in place of the samplers, so sampler kickback
is not included. The pad sees no channel and no reflections in that deck. In the short mode the NMOS
tail runs with 60 mV to 110 mV across it and is not saturated, so that pair's common-mode rejection
is weak. In the long mode the PMOS pair runs close to the edge of saturation (117 mV across it
against 128 mV needed at tt), which is why its gain drops toward a 0.15 V input. The gain changes
from 2.9 to 4.7 over corners and input common mode, so the link model should take it from the same
run. The offset estimate leaves about 19 % margin to the 5 mV limit at ss.
