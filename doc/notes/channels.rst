Channels
========

Design
------

Each channel is a set of coupled 50 Ω lines built as a lumped RLGC ladder. A DQ
channel has three lines (aggressor A, victim, aggressor B) and a strobe channel
has two (DQS_t, DQS_c). Both routes use the same construction and differ only
in loss and delay. The channels are the project's own models. They claim no
compliance with any standard, and they are never changed to open an eye.

================ ======================= ================================ ==========
Route            Subcircuits             Victim loss at 6 GHz             Delay
================ ======================= ================================ ==========
long (board)     chan_long_dq,           6.0 dB                           400 ps
                 chan_long_dqs
short (package)  chan_short_dq,          3.0 dB                           150 ps
                 chan_short_dqs
================ ======================= ================================ ==========

Loss is the magnitude of the victim S21 between 50 Ω ports with the
aggressors terminated in 50 Ω at both ends, pads excluded. Delay is the phase
delay of the same S21 at 6 GHz. The strobe pair uses the per-length
parameters of its route, so its loss and delay follow from them and are not
separately defined.

Ports
-----

===================================== =========================================
Subcircuit                            Ports, in order
===================================== =========================================
chan_long_dq, chan_short_dq           na nv nb fa fv fb ref
chan_long_dqs, chan_short_dqs         nt nc ft fc ref
===================================== =========================================

The first group of ports is the near (DRAM) end, the second the far
(controller) end. ``ref`` is the return and is normally tied to ``0``. The
channel is passive and draws no supply current.

Line model
----------

Every line has the same self inductance L and Maxwell self capacitance C, with
sqrt(L/C) = 50 Ω. Adjacent lines couple with Lm/L = 0.10 and Cm/C = 0.06,
and lines two apart with a quarter of that. Because Lm/L exceeds Cm/C, the
line is inhomogeneous and the far-end crosstalk is negative-going and large.

The series loss of each line is Rdc + Rs·sqrt(f) with its causal internal
reactance Rs·sqrt(f), so the impedance is Rdc + Rs·(1 + j)·sqrt(f). Rs·sqrt(f)
equals Rdc at 10 MHz. The dielectric loss is a wideband Debye model from
100 MHz to 100 GHz, scaled so that the capacitance is C and the loss tangent
is tan δ at 6 GHz. It is applied to each line's capacitance to ground. The
mutual capacitances are lossless. The skin and dielectric terms were first set
to half the 6 GHz loss each, and then scaled together, as were L and C, until
the exact victim S21 gave the defined loss and delay.

======================== ================== ==================
Parameter (whole route)  long               short
======================== ================== ==================
L                        19.71 nH           7.32 nH
C                        7.88 pF            2.93 pF
Rdc                      1.29 Ω             0.70 Ω
Rs                       4.08e-4 Ω/√Hz      2.22e-4 Ω/√Hz
tan δ at 6 GHz           0.044              0.063
C at DC / C at 6 GHz     1.12               1.17
Skin loss at 6 GHz       2.9 dB             1.6 dB
Dielectric loss at 6 GHz 2.5 dB             1.3 dB
======================== ================== ==================

The split of the two losses uses the low-loss approximations. The rest of the
6 GHz loss comes from the energy coupled into the aggressors.

Ladder
------

The ladder has one LC section per 2.5 ps of delay (160 sections on the long
route, 64 on the short, rounded up to a multiple of 8). The inductors of each
section are coupled with K elements. The skin network (Rdc in series with
five parallel R-L pairs, poles from 30 MHz to 100 GHz) is lumped once every
eight sections. The Debye network (a plain capacitor beside four series R-C
branches, poles from 200 MHz to 40 GHz) is lumped once every four sections,
midway between the skin lumps. From 100 MHz to 20 GHz the skin fit is within
3.0 % in resistance and 3.9 % in reactance, and the loss tangent within 2.9 %.

The section delay sets the accuracy at 20 GHz. In the ngspice AC sweep of the
test, the long victim is 1.0 dB low and 11 degrees late at 20 GHz against the
exact line, and within 0.08 dB and 1 degree up to 9 GHz. The short victim is
0.37 dB low and 4 degrees late at 20 GHz. Nothing above 20 GHz is claimed.

Using the ladders
-----------------

You generate the ladders with::

    python3 tools/channels/build_channels.py build/channels

The folder then contains, for each subcircuit, the ladder (``.sp``), the
exact S-parameters from 20 MHz to 20 GHz (``.s6p`` or ``.s4p``) and the pulse
reference (``.pulse``). Never edit the generated files. To use a channel,
include its ladder in your deck, for example::

    .include build/channels/chan_long_dq.sp
    Xdq na nv nb fa fv fb 0 chan_long_dq

A 35 ns transient of chan_long_dq alone at 1 ps maximum step, with all three
lines toggling, took 48 to 60 CPU seconds in three runs on the shared machine
(38,778 time points, ngspice-45, one thread). The strobe pair chan_long_dqs,
toggling at 6 GHz, took 22 to 27 CPU seconds in two runs. ``tests/channels/run.sh build/channels --cpu`` repeats both runs.
The long DQ ladder has 3,579 elements and no LTRA, TXL or CPL, so AC and
transient analyses both work.

Verification
------------

You run the test with::

    tests/channels/run.sh build/channels

It builds the ladders and ``channel_check`` (src/channel_check.cpp), runs the
known-answer cases of the check, and then simulates each channel twice in
ngspice with 50 Ω sources and loads. A transient drives a 1 V pulse of
83.33 ps with 20 ps edges (PULSE(0 1 20p 20p 20p 63.33p 20n)) into the victim
in one copy and into an aggressor in a second copy, at 1 ps maximum step. An AC
sweep from 10 MHz to 20 GHz drives the same two copies. ``channel_check``
compares the far-end responses with the pulse reference, which the builder
computes from an FFT of the exact multiconductor S-parameters of the same
RLGC. A test passes only within these tolerances:

==================================== ===========================================
Figure                               Tolerance
==================================== ===========================================
through_error, coupled_error         3 % of the reference peak (largest error)
peak_shift_ps                        ±2 ps (midpoint of the 90 % crossings)
loss_6g_db                           ±0.1 dB of the defined (or exact) loss
delay_6g_ps                          ±2 ps of the defined (or exact) delay
==================================== ===========================================

The check exits with 1 outside a tolerance, and with 2 on a missing file, an
unparsed line, a wrong column count or a sweep that misses 6 GHz. Its
known-answer cases (tests/cases/channels) contain a Gaussian pulse with a
known peak time, two pulses of unequal height in both orders, and a
linear-phase AC response with 6.02 dB loss and 400 ps delay. A doubled
response, a 5 ps shift, a sign-flipped crosstalk, a wrong loss or delay
target, a garbled line, a missing file and a wrong column count must each
fail.

The following figures were measured by ``tests/channels/run.sh`` with
ngspice-45. The pulse centre leaves the source at 71.7 ps, so the peak time
includes it.

=============== ======== ======== ========= ========= ======== ======== =========
Subcircuit      Loss at  Delay at FEXT at   Through   Peak     FEXT     Through /
                6 GHz    6 GHz    6 GHz     peak      time     peak     coupled
                (dB)     (ps)     (dB)      (V)       (ps)     (V)      error
=============== ======== ======== ========= ========= ======== ======== =========
chan_long_dq    5.98     400.0    −17.2     0.356     474.9    −0.059   1.1 / 1.5 %
chan_short_dq   2.99     150.0    −23.6     0.426     225.7    −0.036   1.4 / 0.9 %
chan_long_dqs   5.85     401.3    −16.9     0.357     476.9    −0.064   1.1 / 1.9 %
chan_short_dqs  3.03     150.4    −23.2     0.425     226.3    −0.037   1.4 / 0.9 %
=============== ======== ======== ========= ========= ======== ======== =========

FEXT is the victim's far end with aggressor A driven (DQS_t with DQS_c driven
for the strobe pair). Every peak shift was under 0.9 ps. All 16 tests
passed. In a copy of chan_long_dq with every K coefficient doubled, the check
failed on all five figures.

.. image:: ../plots/channel_loss.png

The plot is made from the AC sweeps of the test by::

    gnuplot -e "data='build/channels/test'; output='doc/plots/channel_loss.png'" tools/plots/channel_loss.gp

Design failures
---------------

The first ladder had 5 ps sections with the loss networks in every section.
Its S-parameter model (``ladder_s`` in the builder) predicted a 2.9 % pulse
error and a 43 degree phase error at 20 GHz, and ngspice needed 5.4 CPU
seconds per nanosecond for it. The lumped section's phase error grows as the
cube of frequency, so the sections were halved to 2.5 ps. The loss networks,
which held most of the equations, were lumped every four and eight sections.
This cut the measured error to 1.1 % and the cost to about 1.7 seconds per
nanosecond. Lumping the Debye branches every eight sections as well put a
reflection near 25 GHz and raised the predicted error to 1.5 %, so they stay
at every four.

With 10 ps pulse edges the short route showed a 4 ps peak shift and 2.8 %
error, because the pulse carried energy above 20 GHz that the ladder is not
built to pass. The test pulse has 20 ps edges.

The peak time was first taken from a parabola through the top samples. The
short-route pulse is nearly flat at its top, which made that time unsteady, so
the check uses the midpoint of the 90 % crossings.

The skin fit over 10 MHz to 30 GHz had a 6.6 % resistance ripple. The ideal
internal inductance grows without bound at low frequency and pulled the fit,
so the fit starts at 100 MHz, which halved the ripple.

Known limits
------------

The ladders are accurate to about 20 GHz and no further. Dielectric loss is
placed only in the capacitance to ground. The strobe pair has no loss of its
own in the definition, so its check uses the exact line's loss and delay.
The channel has no process corners.
