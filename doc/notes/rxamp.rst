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
degenerated NMOS mirrors that run at about 1 µA a fin, which keeps their input nodes below 0.30 V.
The NMOS pair drives the outputs directly.

Each output is loaded by a PMOS current source and by a 3 kΩ resistor to vdd, and two 3 kΩ
resistors sense the output common mode on cmx. For differential signals the PMOS loads are
current sources, so the gain is set by the resistors. The common mode is held by a feedback loop.
An NMOS pair on a 20 µA tail from nbias compares cmx with vcmr, a 0.63 vdd tap of a resistor
divider, and its mirror-loaded output lg drives the gates of both PMOS loads. When cmx rises above
vcmr, lg rises and the loads give less current, which pulls the outputs back down. The mirror runs
at the loads' current density, so lg balances near the level the loads need with cmx close to
vcmr.

The output common mode follows vdd, not the PMOS threshold. It sits at 0.417 V to
0.465 V at every corner and crossing, against the 0.40 V floor of the samplers' input range. The
common-mode amplifier carries no differential signal, so it adds nothing to the offset.

The amplifier alone needs about a nanosecond to settle, while the samplers' kickback and their trim
networks change the current drawn from the outputs within a strobe period, for example when the
strobe starts or the trim code moves. A 60 fF capacitor from cmx to lg therefore makes the loads
follow the common mode at once, as the diode-connected loads of earlier revisions did. lg takes its
new level within the period, and only the common-mode level is restored slowly by the amplifier.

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

The common-mode reference is made inside the block, so the port list is the one the slice and the
benches already use.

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
     - output current sources, gates on lg
   * - Rvp, Rvn, Rcmp, Rcmn
     - 3 kΩ
     - set the gain, sense the common mode, and take part of the load current off the PMOS loads
   * - Rcru, Rcrd, Ccr
     - 37 kΩ, 63 kΩ, 50 fF
     - common-mode reference vcmr at 0.63 vdd, about 7 µA
   * - Ncmt
     - 4 fins
     - 20 µA tail of the common-mode amplifier
   * - Ncma, Ncmb
     - 8 fins
     - common-mode amplifier pair, low gate-source voltage so the tail stays saturated at ss
   * - Ncmpa, Ncmpb
     - 7 fins
     - mirror load at the loads' current density
   * - Ccmf
     - 60 fF
     - couples cmx to lg, so the loads answer a change of output current at once

Every local net carries 0.15 fF times cspread and wires to vss.

Running the testbench
---------------------

You run the unit testbench at one corner with::

    tools/spice-run tt benches/unit/rxamp_tb.sp RUNDIR

The deck holds two receivers on the shared bias. The long-mode one sees a 50 Ω source, pad and
termination (en high), with the source set to put about 0.39 V on the pad at tt and vref at the
middle of the pad levels found by an operating point. The short-mode one sees the same source
swinging 0 to vdd on an unterminated pad, with vref at vdd/2. Each output pair carries two sampler
inputs and 0.15 fF of wire. A sampler input is the 16-fin gate of its input device on each side
and the passive network behind it: the two 25 kΩ sense resistors to cms, the trim bias of tp and
tn with their 16-fin trim gates, and both ladders at code 32 (vdd/2 behind 20 kΩ). The network is
on a supply of its own so that the bias current figure holds the bias block alone.

The gates are modelled with drain, source and bulk on vss, which gives the full inverted-channel
capacitance and so errs on the heavy side. The sampler subcircuit itself cannot be placed in this
deck, because with its clock low it finds no operating point at ss_cold. Its input network is
therefore copied into the deck, and the copy must be changed with ip/sampler.sp.

The deck prints its progress as ``rxamp_tb:`` lines and its figures as ``name = value``. It prints
an error line, and tools/spice-run exits non-zero, when an operating point fails or the transient
stops before 4666.6 ps.

Results
-------

Figures from the schematic (transistors in ngspice, wires = 1), one
``tools/spice-run CORNER benches/unit/rxamp_tb.sp RUNDIR`` at each corner. Gain and bandwidth are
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
     - 3.67
     - 2.90
     - 4.38
   * - long mode −3 dB (long_bw_ghz), GHz
     - 13.8
     - 11.5
     - 16.7
   * - short mode gain (short_gain)
     - 3.65
     - 3.06
     - 4.13
   * - short mode −3 dB (short_bw_ghz), GHz
     - 11.1
     - 9.6
     - 13.3
   * - lowest gain over 0.15 V to 0.40 V (cm_gain_min)
     - 3.17
     - 2.54
     - 3.64
   * - lowest −3 dB over 0.15 V to 0.40 V (cm_bw_min_ghz), GHz
     - 9.5
     - 8.1
     - 11.8
   * - output common mode, long mode (long_outcm), V
     - 0.440
     - 0.418
     - 0.462
   * - output common mode over the sweep (cm_outcm_min, cm_outcm_max), V
     - 0.440 to 0.443
     - 0.417 to 0.422
     - 0.462 to 0.465
   * - offset sigma, input-referred, worst common mode (offset_sigma_mv), mV
     - 3.72
     - 3.99
     - 3.55
   * - receiver supply current, long mode (long_idd_ma), mA
     - 0.94
     - 0.75
     - 1.23
   * - receiver supply current, short mode (short_idd_ma), mA
     - 0.68
     - 0.60
     - 0.85
   * - receiver and whole bias block (long_power_mw), mW
     - 0.69
     - 0.52
     - 0.94
   * - delay, pad crossing to output crossing, long mode (long_delay_ps), ps
     - 14.0
     - 16.5
     - 11.6
   * - worst bit of the 12 Gb/s pattern, long mode (long_bit_min_mv), mV
     - 394
     - 342
     - 431
   * - output common mode movement after cal rises, long mode (long_cal_cm_pp_mv), mV pk-pk
     - 1.6
     - 5.1
     - 0.1
   * - the same, short mode (short_cal_cm_pp_mv), mV pk-pk
     - 9.3
     - 12.9
     - 3.7

The same deck at the six crossings (``tools/spice-run CORNER ...`` with the crossing names of
tools/lib/corner.sh) gives the figures below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Crossing
     - long_gain
     - long_bw_ghz
     - cm_gain_min
     - output common mode, V
     - offset_sigma_mv
     - long_bit_min_mv
   * - ss_cold
     - 4.09
     - 11.7
     - 2.59
     - 0.418 to 0.423
     - 3.61
     - 352
   * - ff_hot
     - 2.84
     - 15.7
     - 2.69
     - 0.417 to 0.421
     - 3.83
     - 305
   * - tt_rc_low
     - 3.23
     - 16.3
     - 2.79
     - 0.440 to 0.444
     - 3.82
     - 357
   * - tt_rc_high
     - 4.05
     - 11.9
     - 3.48
     - 0.440 to 0.442
     - 3.65
     - 394
   * - ss_rc
     - 2.19
     - 15.2
     - 2.01
     - 0.418 to 0.426
     - 4.19
     - 264
   * - ff_rc
     - 5.25
     - 12.0
     - 4.34
     - 0.462 to 0.464
     - 3.43
     - 420

The bit figures come from a 24-bit pattern with isolated ones and runs of five, driven straight
onto the pad with 15 ps edges and no channel, so they show that the receiver settles within a UI.
They are not the eye of the specification. With full-swing inputs the single-ended outputs move
between 0.13 V and 0.71 V over the corners, and the samplers must accept that range.

The heavier sampler inputs cost most of the bandwidth. With 8-fin bare gates as sampler inputs
the receiver before the common-mode loop gave 14.8 GHz at tt, and on the present inputs it gives
13.7 GHz and gain 3.71, against 13.8 GHz and 3.67 with the loop.

The offset bench (``signoff sim signoff/tisdq.toml offset --corner CORNER``, schematic) trims 16
seeds with this receiver to at most 2.70 mV (tt), 4.49 mV (ss) and 3.06 mV (ff) against 10 mV.

Through the long channel
------------------------

A scratch deck, not kept in the project, drove PRBS7 from drv40 through each route with both
aggressors switching on their own seeds, into pad, termination (on for the long route only) and
rxamp with bare gate loads, before the common-mode loop was added. Vref was the middle of the
far-end levels on the long route and vdd/2 on the short one. Over 115 bits the opening was taken
at each sampling phase as the lowest one minus the highest zero, with no jitter or noise added.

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
limited by the channel rather than by rxamp. The eye of record comes from the lane bench.

Offset
------

The testbench estimates the offset from sensitivities. It shifts the threshold of each pair,
mirror and load device by 1 mV in turn, refers the change at the output to the input through the
dc gain, weights it by 15 mV/sqrt(nfin) and sums the squares. Tails, the current switch, the
switches and the common-mode amplifier add no differential error and are left out. At ss and a
0.15 V input the shares are about 1.5 mV for each PMOS pair device, 1.3 mV to 1.5 mV for each
mirror device and 1.5 mV for each PMOS load. A scratch Monte-Carlo run with 40 seeds on the
receiver before the common-mode loop, every device mismatched, found sample sigmas of 3.6 mV to
4.1 mV (tt) and 4.0 mV to 4.3 mV (ss) in the long mode, in line with the estimate. That deck is not
kept in the project, and the offset bench with its fixed seeds is the check of record.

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
       with the ±20 % resistor spread. The loads became PMOS devices.
   * - Output common mode of 0.344 V to 0.428 V at ss_cold with the PMOS load gates on cmx.
     - The common mode sat one load source-gate voltage below vdd, which is largest at −40 °C on
       the SS models with vdd at its lowest. Over the nine corners it spanned 0.344 V to 0.473 V,
       so no load size fitted. The load gates are now driven by the common-mode amplifier against
       vcmr, which gives 0.418 V to 0.423 V at ss_cold.
   * - With the load gates on the amplifier alone and 20 fF from lg to vdd, the offset bench at ss
       read 15.3 mV after trim against 10 mV, and a trim step of 3.96 mV.
     - The loop settled in about a nanosecond, so the receiver's differential output drifted by up to
       7 mV while the strobe started and the trim ran, and the first trim decisions were wrong. The
       60 fF from cmx to lg lets the loads take the new current at once (4.49 mV and 2.79 mV).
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

The gain still follows the load resistors and the process, from 2.19 at ss_rc to 5.25 at ff_rc in
the long mode, because the common-mode loop fixes only the level. After a step of the input common
mode, such as cal rising in the short mode, the output common mode moves by up to 18 mV (ss_cold)
and returns over a few nanoseconds. The link model should take the
gain from the same run. The unit testbench holds the samplers' inputs static, so sampler kickback
is not included, and the pad sees no channel and no reflections. In the short mode the NMOS tail
runs with 60 mV to 110 mV across it and is not saturated, so that pair's common-mode rejection is
weak. The offset estimate leaves about 16 % margin to the 5 mV limit at ss_rc.
