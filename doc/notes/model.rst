The link model
==============

The link model carries a byte of read data, eight DQ lanes and their shared strobe, bit by bit
around the Verilated logic of rtl/. It is the behavioural slice of src/model/ (see the logic note)
with the DQ path replaced by figures that the model bench measures on the transistors at the same
corner, in the same bench run. The strobe path, the gate, the demuxes with their divider counts,
the reads with their preambles, gaps and bursts, and the detector stay as in the behavioural slice.

DQ path
-------

Each lane is the victim between two neighbours. Lane k's neighbours are lanes k - 1 and k + 1,
and lanes 0 and 7 each have an outer line beside them. Every line idles low between its bursts,
and its bits are launched one UI apart from the DRAM.

Every line of a read carries PRBS7 from a seed of its own, in training and in the judged reads
alike. For a read seed s (0 counts as 127) line L starts from

.. math::

   seed_L = ((s - 1 + o_L) \bmod 127) + 1, \qquad o_L = 16 L \text{ for lanes 0 to 7}, \quad
   o_{-1} = 41, \quad o_8 = 83

where lines -1 and 8 are the outer lines beside lanes 0 and 7. The ten offsets differ modulo 127,
so no two lines of a read share a seed. The DRAM model (``model::read_bits`` through
``meas::line_seed``) and the logic's checker (one prbs7 generator a lane in rtl/prbs_check.sv)
derive the lane seeds the same way. No lane is inverted. Because the lines differ by a seed
offset rather than a fixed bit shift, the alignment of a lane's data with its neighbours' changes
from one read seed to the next, so crosstalk is no longer the same on every read.

The far-pad voltage of a lane is the sum of step responses, one for each edge of its own line and
of its neighbours' lines:

.. math::

   v_{pad}(t) = V_{low} + S\,b(t) + \sum_{n} \left[ r_{d_n}(t - t_n) - r_{d_n}(\infty) \right]
              + \sum_{m} x_{d_m}(t - t_m)

where S = V_high - V_low is the DC swing, b(t) the last own bit, r_rise and r_fall the own step
responses (which end at +S and -S), x_rise and x_fall the neighbour responses (which end at 0),
and t_n and t_m the launch times of the own and the neighbours' edges. Rising and falling edges
have separate responses because drv40's pull-up and pull-down differ.

The receiver is a static transfer followed by linear dynamics:

.. math::

   y = f(v_{pad} - V_{ref}), \qquad v_{in}(t) = \sum_{j} g_j\, y(t - j\,\Delta t)

where f is rxamp's large-signal transfer at the mode's common mode, taken with both samplers
clocked on its outputs, and g_j is the change of its normalised step response over the grid
interval centred on jΔt, on a grid of Δt = UI/16. The step response starts where the input passes
the middle of its step. A sampler decides on the sign of v_in plus its offset less its trim, at its clock edge
plus an aperture delay. The grid is computed forward in time as the samplers ask for it, a line
that has been still for the length of the step response is not filtered, and the history is kept
for 20 ns.

Random jitter and noise
-----------------------

Every bit run of the link model draws Gaussian jitter and noise from a fixed seed:

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Parameter
     - Default
     - Applied to
   * - data_jitter_rms_ps
     - 0.5
     - every edge of every line, the return to idle included, drawn once a line so that a lane and
       its neighbours see the same edge
   * - strobe_jitter_rms_ps
     - 0.5
     - every strobe edge at the samplers, the same for all eight lanes
   * - sampler_noise_rms_mv
     - 1.0
     - every sampler decision, with cal on as well
   * - random_seed
     - 11
     - all three draws

Each draw is a function of the seed, its stream (line, strobe or sampler) and its index in that
stream, so a run with the same parameters gives the same bits whatever else changes. The
behavioural slice of the logic bench draws none of them and keeps its own uniform data jitter
(dq_jitter_ps).

Parameters and where they come from
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - Parameter
     - How it is measured
     - Run (deck in the run folder)
   * - V_low, V_high, r_rise, r_fall, pad delay
     - victim's far pad, 24 UI after a rising and a falling edge of its driver
     - chan_long.sp, chan_short.sp
   * - x_rise, x_fall
     - victim's far pad, 14 UI after neighbour a rises and neighbour b falls, less the straight line
       to the window's last value
     - chan_long.sp, chan_short.sp
   * - f, g
     - input ramped up and down in 0.75 ns each way (Vref plus and minus 300 mV long, 500 mV
       short), output averaged over one clock period at 41 levels on each ramp and the two means
       averaged; then a step between the mode's DC levels with a 5 ps edge, 400 ps long (the
       lane replay ramps at 0.25 mV/ps, see below)
     - rx_long.sp, rx_short.sp
   * - dsk rise and fall delay tables
     - codes 0, 8, ..., 56 and 63, three strobe periods a code, delay from the driver to dsk's
       output in the second period, ckgen as the load
     - dsk.sp
   * - V_ref
     - mid of the far-pad DC levels (long), VDD/2 (short)
     - chan_long.sp

The channel runs use three drv40 drivers fed through 100 ohm with 20 ps edges, pads at both
ends, the coupled ladder of build/channels, termination on (long) or off (short), and the victim's
rxamp as its load. The receiver runs drive rxamp's pad pin through 10 ohm and clock both samplers
from ckgen at 6 GHz, with each q loaded by a 2-fin inverter. The dsk run drives dsk through two
inverters, with ckgen as its load. Every run steps its codes or edges inside one transient.

Each run was sized before it was built, at 0.04 CPU s an instance-ns at a 1 ps maximum step:

.. list-table::
   :header-rows: 1
   :widths: 22 38 12 14 14

   * - Run
     - Instances (BSIM-CMG)
     - Simulated
     - Estimate
     - Measured (tt)
   * - chan_long, chan_short
     - 3 drv40, 6 pads, 3 term, rxamp, bias: 112
     - 6.55 ns at 2 ps
     - 15 s each
     - 18.5 and 17.8 s
   * - rx_long, rx_short
     - rxamp, bias, ckgen, 2 samplers, 3 inverters: 179
     - 2.5 ns at 1 ps
     - 18 s each
     - 20.2 and 18.4 s
   * - dsk
     - dsk, ckgen, 2 inverters, bias: 195
     - 4.7 ns at 2 ps
     - 37 s
     - 8.2 s

The receiver runs took 2 ps steps at first, but at ff they stopped with "timestep too small" at
node iref and ran again at 1 ps, so they now run at 1 ps at every corner.

The dsk run holds each code for three strobe periods and measures the middle one. dsk delays an
edge by 44 to 160 ps over the corners, so with two periods a code the falling edge of the measured
period was still inside dsk when the next code arrived. That edge then read up to 20 ps late (code
24 at tt, codes 8, 24 and 40 at ss), although the dsk unit bench finds both edges monotonic.

Strobe path and timing origin
-----------------------------

The strobe path, the gate, the samplers and the detector are measured by the function
``measured_parameters OUT [VREF] [HALF_SWING]`` of benches/lib/model_blocks.sh. It runs the decks
below at the corner in the run folder and writes OUT as ``key = value`` lines, each with a comment
that names its deck and measurement. ``tisdq-model-bench parameters`` makes the measurements from
the decks' waveforms. The model bench passes the long mode's Vref and half its far-pad swing, and
``tisdq-model-bench run`` reads the file as its parameters. Every deck carries the 20 uA / rspread
reference current and the bias block, and a 0.15 fF wire load (times cspread and wires) on each
net between blocks, and runs at a 2 ps maximum step.

The timing origin is made of three figures. CK at the even sampler's clock pin rises
strobe_delay_ps after DQS crosses at rxdqs, plus the dly and dsk tables' delays from their code 0.
DQ crosses at the sampler inputs dq_delay_ps after that DQS crossing, for DQ and DQS launched
together at the DRAM. A sampler takes the level that its input holds aperture_ps after its clock
crossing. Together they give the dly codes at which each sampler flips for a clean DQ edge, which
``tisdq-model-bench run`` prints in model.log.

.. list-table::
   :header-rows: 1
   :widths: 24 52 24

   * - Parameter
     - How it is measured
     - Deck (run folder)
   * - dq_delay_ps
     - DQS toggles from the DRAM through drv40, pads, the long DQS pair and termination into
       rxdqs. The victim DQ rises with the fifth DQS edge and passes drv40, pads, the long channel,
       termination and rxamp, whose outputs carry the samplers' 32 input fins each. The figure is
       the DQ crossing at the middle of the receiver output's levels less the DQS crossing at rxdqs
     - flight.sp
   * - strobe_delay_ps, dcc_duty_table
     - One recorded pad period of flight.sp replayed into rxdqs, then gate (held open), dcc, dly at
       0, dist, dsk at 0, ckgen, the detector and both samplers with the demux clock inputs as
       loads. dcc steps through 64, 40 and 88, three periods each, and the last period of each is
       measured. strobe_delay_ps is the mean of the rxdqs rise to CK rise and rxdqs fall to CKB
       rise at dcc 64. The table holds, for each code, the CKB delay less the CK delay over the
       period, in %, which is the duty that the path adds
     - origin.sp
   * - dly_rise_table, dly_fall_table
     - dly between a two-inverter driver and dist, codes 0, 64, ..., 448 and 511. The strobe stops
       while a code changes, then runs two periods, and the second is measured
     - dly.sp
   * - gate_delay_ps, gate_step_ps, gate_run_fall_ps
     - gate alone with its strobe low, en rising at fine code 0, falling, and rising again after
       0.5 ns at code 31, with a dcc input inverter on out and 48 gate fins on run. en to run
       rise at code 0, the code 31 delay less that over 31, and en fall to run fall
     - gate.sp
   * - trim_step_mv, sampler_offset_mv, aperture_ps
     - rxamp and both samplers on ckgen's 6 GHz clock, searched one decision at a time in bench
       elements, as the offset bench does. Six decisions search the input trip point of the even
       sampler at trim code 8 and of the odd one at 56, with the pad at Vref and a test current
       into the receiver outputs. Six more search the time of a pad edge (the long mode's swing,
       about 18 ps long) that each sampler just sees at code 32. The step is the difference of the
       trip points over 48 codes, the offset minus their mean, and the aperture the mean of both
       samplers' bracketed edge times at their inputs after their clock crossings
     - sampler.sp
   * - detector_offset_mv
     - the detector threshold ramp of the strobe bench (benches/lib/detector.sh), 20 decisions each
       way over 20 mV of ck - ckb. Half the chop-high threshold less the chop-low one
     - detector.sp
   * - detector_tau_ps
     - dutydet with CK and CKB swapped at DC through kit inverters. The time from the CK step to
       the crossing of its filtered CK and CKB, over 1.678, which is where the step of two equal
       poles passes half way
     - detector_step.sp

The dcc table replaces dcc_step_pct, dcc_neutral and path_duty_pct, and the model interpolates it
between the codes and holds it flat beyond them. The sampler offset is systematic, so it is added
to every offset that the model draws for its lanes from offset_seed and offset_sigma_mv. The bench
draws no mismatch, so offset_sigma_mv stays nominal (15 mV).

The following parameters are not measured and keep the defaults of src/model/parameters.hpp:
round_trip_ps, the chatter of an undriven strobe, wclk_delay_ps, offset_sigma_mv and
channel_duty_gain. The last one has no effect, because the bench runs a 50 % strobe. model.log
lists every parameter with its value and source, and "nominal, not measured" where no deck gives
it.

.. list-table:: Parameter decks, sized at 0.04 CPU s an instance-ns at a 1 ps step
   :header-rows: 1
   :widths: 22 30 16 16 16

   * - Deck
     - Instances (BSIM-CMG)
     - Simulated
     - Estimate
     - Measured (tt)
   * - flight
     - 201
     - 1.70 ns
     - 14 s
     - 6.0 s
   * - origin
     - 961
     - 2.35 ns
     - 90 s
     - 21.0 s
   * - dly
     - 309
     - 4.77 ns
     - 59 s
     - 12.2 s
   * - gate
     - 182
     - 4.40 ns
     - 32 s
     - 5.1 s (ss)
   * - sampler
     - 164
     - 2.26 ns
     - 15 s
     - 13.8 s
   * - detector, detector_step
     - 31 and 40
     - 58.7 and 7.5 ns
     - 73 and 12 s
     - 1.5 s (step)

The estimate is taken at a 1 ps step, and at 2 ps the decks take about a quarter of it. The
sampler deck takes more than its size suggests, because every decision of a search lands near
the sampler's metastable point. The measured column gives ngspice's analysis time.

Model bench
-----------

You run the bench with ``signoff sim signoff/tisdq.toml model --corner CORNER``, or with ``make
model CORNER=tt``. It runs benches/model.sh, which runs the channel and receiver decks and
``measured_parameters`` at the corner and then
``build/logic/tisdq-model-bench`` (built by ``make model-bench``). The bench trains the byte from
reset through the register bus three times or more (``--wires 2``, as the doubled-wire run passes it,
doubles the wire loads inside the blocks it measures):

1. long channel, no injected skew: the codes for the lane bench, the long-channel eye and the
   BER estimate
2. short channel, no injected skew: 100 controller reads of four BL32 bursts, every bit compared
   with the bits sent, and the short-channel eye
3. long channel with injected skews of -20, 13, -7, 0, 20, -15, 9 and -11 ps on lanes 0 to 7,
   and when training fails, the same pattern scaled to 15, 10 and 5 ps, until one trains

The eyes are taken at the sampler input of every lane over four reads of eight BL32 bursts
(seeds 0x01, 0x03, 0x05 and 0x0f, every read from an idle line) at the sampler's own clock edges,
with ``meas::sampled_eye``, as the lane bench takes them on the transistors. That gives every
lane 1,024 bits, 512 a sampler. The residual skew is the spread across the lanes of the distance
from each lane's sampling point to the middle of the span of shifts over which both samplers
decide every bit right against their thresholds after trim. It is taken from the eyes rather than
from the dsk codes, because crosstalk from neighbours with other skews moves each lane's eye.

The residual skew row must come from data that training never compared. The centring and deskew
steps compare only reads on DESKEW_SEED_A and DESKEW_SEED_B of the sequencer (0x37 and 0x68). No
line of an eye seed's read carries a seed that any line of those reads carries, and the bench
checks this against every PRBS read of eight bursts or fewer sent before the eyes. It stops with
an error when the check fails. The offset and duty steps' reads (255 and 1,100 bursts) are left
out of the check, because no step compares their bits. The bench prints the bits a lane it used
(mdl_skew_residual_lane_bits) and leaves mdl_skew_residual_ps out below 1,000. The same residual
on the two deskew seeds (512 bits a lane) is printed beside it.

The BER estimate counts a sample open at a shift while it stays 7.03 sigma (a rate of 1e-12) on
its own side of the threshold (``meas::sampled_eye_at_rate``). The noise is sampler_noise_rms_mv,
and the jitter is the root sum square of data_jitter_rms_ps and strobe_jitter_rms_ps (0.71 ps),
turned into voltage by the signal's slope there. The eye it starts from already carries one draw
of the same jitter, so the estimate is slightly pessimistic. It is an estimate from 512 bits a
sampler, not a measured rate.

The bench also writes two files beside codes.txt. ``training.trace`` holds a line whenever the
sequencer's step or a code changes during the long-channel training without injected skew, and
``bathtub.dat`` holds the estimated error rate of the sampler with the narrowest eye at 1e-12 over
shifts of its edges from -0.5 to +0.5 UI (``meas::bathtub``, the mean Gaussian tail of every sample
with the same noise and jitter). ``make plots`` draws them as doc/plots/training.png and
doc/plots/bathtub.png. The plots in the tree come from the model step run again on the block runs
of one ``tools/bench-run tt RUNDIR benches/model.sh --wires 1`` run: training ends after 16 us with
dly at 226, and the bathtub of lane 0's even sampler crosses 1e-12 between -0.26 and -0.25 UI and
between +0.26 and +0.27 UI.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning
   * - mdl_short_errors, mdl_short_bits
     - bit errors and bits compared through the short channel, all eight lanes, after training 2
   * - mdl_short_eye_width_ui, mdl_short_eye_height_mv
     - the narrowest sampler eye of training 2
   * - mdl_long_eye_width_ui, mdl_long_eye_height_mv
     - the narrowest sampler eye of training 1
   * - mdl_ber_eye_width_ui
     - the narrowest sampler eye of training 1 at an estimated 1e-12
   * - mdl_skew_injected_max_ps, mdl_skew_residual_ps
     - the largest skew of the pattern that trained out, and the residual there on the eye
       seeds; both are left out when no pattern trains
   * - mdl_skew_residual_deskew_seeds_ps
     - the same residual on the deskew seeds
   * - mdl_train_time_us
     - the longest training from reset that succeeded
   * - code_gate, code_gate_coarse, code_dcc, code_dly, code_dsk, code_trim_even, code_trim_odd
     - the codes of training 1, lane 3, also written to codes.txt in the run folder for the lane
       bench

A training that fails leaves its figures out, so their rows fail as missing, and the bench goes
on with the next. A block run that fails, or a measurement that cannot be made, stops the bench.

The known-answer tests of the link model run with ``make model-tests``: the channel steps and
crosstalk of a synthetic far-pad wave (levels, 113.9 ps pad delay, +30 and -30 mV neighbour
pulses, refused event orders and windows), the receiver transfer and step of a 3x tanh stage with
lag and clock ripple, an isolated bit and a neighbour's crosstalk through a known channel, and the
dsk tables. They also check the first 24 bits of lanes 0, 5 and 7 and both outer lines against
sequences written out by hand, that the ten lines of a read differ, that the random draws repeat
for a seed and have unit rms over 40,000 draws, and that a read through a plain link gives the
same edges, sampler inputs and bits twice with one seed and other edges with another.
``make -C src test`` tests the BER eye (q sigma lost at each crossing, twice the jitter costing
twice the width, a raised threshold, negative noise refused) and ``meas::line_seed`` against known
seeds and bits.

Measured parameters
-------------------

``signoff sim signoff/tisdq.toml model --corner CORNER`` on the tree of the parameter decks gives
the parameters below (schematic, parameter decks at the corner). model.log lists each with its
deck and measurement, and the flip codes computed from them for dsk 32 and dcc 64.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss
     - ff
   * - strobe_delay_ps
     - 343.4
     - 445.4
     - 270.4
   * - dq_delay_ps
     - 33.0
     - 43.5
     - 27.0
   * - aperture_ps (even, odd)
     - 3.49 (2.85, 4.13)
     - 4.45 (4.50, 4.39)
     - 2.26 (2.25, 2.26)
   * - dly code 0 to 511, rising and falling (ps)
     - 91.4 to 231.3, 90.3 to 229.4
     - 122.4 to 305.7, 113.4 to 291.6
     - 68.2 to 180.3, 71.6 to 183.2
   * - dsk code 0 to 63, rising (ps)
     - 52.7 to 115.4
     - 69.7 to 151.9
     - 41.9 to 92.2
   * - duty added at dcc 40, 64, 88 (%)
     - -7.35, +0.46, +9.97
     - -13.34, -4.05, +6.92
     - -5.15, +2.07, +9.71
   * - gate_delay_ps, gate_step_ps, gate_run_fall_ps
     - 169.8, 57.44, 111.8
     - 211.7, 69.59, 162.7
     - 138.4, 45.83, 81.0
   * - trim_step_mv, sampler_offset_mv
     - 2.347, -0.62
     - 2.430, -1.02
     - 2.361, -0.96
   * - detector_tau_ps, detector_offset_mv
     - 2267, 0.00
     - 3309, 0.00
     - 1446, 0.00
   * - flip codes, even and odd sampler
     - 265, 259
     - 134 and 364, 155 and 389
     - 294, 281
   * - cpu_s of the bench
     - 121.7
     - 109.2
     - 232.4

At ff the sampler deck stopped at 2 ps with "timestep too small" at node iref at 0.156 ns and ran
again at 1 ps, which took 97 s of analysis and the bench to 232 CPU s against its 150 s budget.

Results
-------

With every parameter measured, a seed a line and random jitter and noise, the model bench gives
the figures below in the clean-clone CI run of commit 484a2be (every bench and corner side by
side), and exactly the same in ``signoff sim signoff/tisdq.toml model --corner CORNER`` on commit
bc86543. Every figure is from the model, with block
parameters from the schematic at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - short channel: errors in bits compared (logic checker errors)
     - 0 in 102,400 (0)
     - 0 in 102,400 (0)
     - 0 in 102,400 (0)
   * - short channel: narrowest sampler eye
     - 0.688 UI, 554 mV
     - 0.656 UI, 398 mV
     - 0.625 UI, 535 mV
   * - long channel: narrowest sampler eye
     - 0.563 UI, 403 mV
     - 0.531 UI, 211 mV
     - 0.563 UI, 489 mV
   * - long channel: eye width at an estimated 1e-12
     - 0.391 UI
     - 0.109 UI
     - 0.438 UI
   * - largest injected skew trained out, both signs
     - 20 ps
     - 10 ps
     - 10 ps
   * - how the larger patterns end
     - none larger
     - 20 and 15 ps: centring, no window
     - 20 and 15 ps: framing, no mark
   * - residual skew there, eye seeds, 1,024 bits a lane (mdl_skew_residual_ps)
     - 9.56 ps
     - 6.59 ps
     - 6.88 ps
   * - residual skew there, deskew seeds, 512 bits a lane
     - 2.40 ps
     - 2.73 ps
     - 1.91 ps
   * - training time from reset, longest
     - 17.3 us
     - 17.8 us
     - 16.9 us
   * - codes found, long channel, lane 3 (gate, dcc, dly, dsk, trims)
     - 7, 63, 396, 31, 25 and 36
     - 5, 76, 240, 32, 26 and 37
     - 9, 58, 92, 27, 24 and 36
   * - CPU time of the bench (cpu_s), CI run
     - 201 s
     - 201 s
     - 395 s

The dly codes found differ from the 236 to 239 of the placed origin, because the measured strobe
path puts CK near a data edge at dly 256 at tt and ff, so gating and framing retry 128 codes away
and centring finds the eye on the far side of that edge (logic note). At ff the eye around code 92
runs past code 0, and centring keeps the cut run. The trims of lane 3 are those of its drawn offset
plus the measured systematic one.

Independent data and noise, before the parameters were measured
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the origin placed and the other strobe parameters nominal, the same bench gave a residual of
9.03, 5.05 and 8.10 ps on the eye seeds (2.24, 2.65 and 1.18 ps on the deskew seeds), 20, 10 and
15 ps trained out, and 0.41, 0.13 and 0.44 UI at 1e-12, in 61 to 66 CPU s.

Against the same bench on shared data without noise (the paragraph below), the residual skew on
the eye seeds rose from 5.94, 1.42 and 5.98 ps to 9.03, 5.05 and 8.10 ps, the skew trained out
falls from 15 to 10 ps at ss and from 20 to 15 ps at ff, and the width at 1e-12 falls from 0.50,
0.23 and 0.52 UI to 0.41, 0.13 and 0.44 UI. The residual on the deskew seeds stays between 1.2 and
2.7 ps, so deskew still centres each lane on the data it reads, and that centre does not hold on
other data. At tt with 20 ps the lanes sit from -6.80 ps (lane 4, at +20 ps between neighbours at
0 and -15 ps) to +2.24 ps (lane 7) from their eye centres on the eye seeds, against -1.42 to
+0.81 ps on the deskew seeds.

To separate the data from the noise, ``build/logic/tisdq-model-bench run`` was run again on the
block runs of the ff run above with data_jitter_rms_ps and strobe_jitter_rms_ps at 0 and
sampler_noise_rms_mv at 1e-6 (the bathtub needs some noise). It trained out 20 ps with a residual
of 7.45 ps on the eye seeds (1.67 ps on the deskew seeds), and the width at 1e-12 was 0.56 UI. At
ff the independent data therefore makes most of the residual, while the jitter and noise cost
the 20 ps pattern and 0.13 UI of the estimated width (7.03 times 0.71 ps on each side).

Before independent data
~~~~~~~~~~~~~~~~~~~~~~~

The figures in the rest of this section come from runs in which every lane carried one PRBS7 with
odd lanes inverted and the model drew no jitter or noise.

On the blocks of the present tree (the shadow-held dsk and the receiver extraction with its step
from the input's midpoint), ``signoff sim signoff/tisdq.toml model --corner CORNER`` gives a residual
skew of 5.94 ps (tt), 1.42 ps (ss) and 5.98 ps (ff) on the eye seeds and 0.85, 0.90 and 1.02 ps on
the deskew seeds, 20, 15 and 20 ps of injected skew trained out, a short-channel eye of 0.75, 0.70
and 0.67 UI with no error in 102,400 bits, an eye width at an estimated 1e-12 of 0.50, 0.23 and
0.52 UI and a longest training of 17.7, 16.9 and 18.2 us. The table below is from the runs made
before those two changes.

From ``tools/bench-run CORNER RUNDIR benches/model.sh --wires 1`` on the bench
and logic as committed with this note. Every figure is from the model, with block parameters from
the schematic at the same corner, and the model adds no noise or jitter.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - short channel: errors in bits compared
     - 0 in 102,400
     - 0 in 102,400
     - 0 in 102,400
   * - short channel: narrowest sampler eye
     - 0.77 UI, 667 mV
     - 0.70 UI, 446 mV
     - 0.67 UI, 564 mV
   * - long channel: narrowest sampler eye
     - 0.67 UI, 441 mV
     - 0.61 UI, 224 mV
     - 0.66 UI, 489 mV
   * - long channel: eye width at an estimated 1e-12 (1 mV, 0.5 ps rms)
     - 0.48 UI
     - 0.23 UI
     - 0.52 UI
   * - largest injected skew trained out, both signs
     - 20 ps
     - 15 ps
     - 20 ps
   * - residual skew there, deskew seeds (mdl_skew_residual_deskew_seeds_ps)
     - 1.34 ps
     - 2.16 ps
     - 0.77 ps
   * - residual skew there, eye seeds (mdl_skew_residual_ps)
     - 6.47 ps
     - 2.16 ps
     - 5.53 ps
   * - how the 20 ps pattern ends
     - trains out
     - centring, no window
     - trains out
   * - training time from reset, longest
     - 17.5 us
     - 16.6 us
     - 17.8 us
   * - codes found, long channel, lane 3 (gate, dcc, dly, dsk, trims)
     - 8, 60, 226, 31, 26 and 37
     - 8, 60, 208, 30, 27 and 39
     - 8, 62, 231, 31, 25 and 36
   * - far-pad swing, long and short
     - 369 and 700 mV
     - 321 and 665 mV
     - 401 and 735 mV
   * - peak crosstalk from one neighbour, long and short
     - 46 and 47 mV
     - 37 and 32 mV
     - 51 and 65 mV
   * - rxamp small-signal gain, long and short
     - 3.36 and 2.61
     - 2.50 and 2.37
     - 3.67 and 2.53
   * - dsk range, rising and falling CK edge
     - 65.1 and 65.4 ps
     - 79.9 and 80.7 ps
     - 55.2 and 55.3 ps
   * - CPU time of the bench (ngspice runs, model)
     - 146 s (105 s, 41 s)
     - 127 s (83 s, 44 s)
     - 117 s (82 s, 35 s)

These runs predate the receiver changes of the lane replay (the step response from the input's
midpoint and the centred filter taps, under Design failures). The bench's model part was run
again with them on copies of the tt block runs of model run final_tt (agree/modelcheck_tt),
against the earlier code on the same copies: the dly code went from 220 to 210, the long-channel
eye from 0.656 UI and 448.3 mV to 0.672 UI and 446.8 mV, the residual skew from 5.94 to 5.90 ps,
and 15 ps still trained out. The short channel read 102,400 bits with no error both times.

The model simulates about 130,000 bit slots a CPU second over a training (eight lanes for
14.8 us in 9 to 14 s), and compares about 25,000 bits a CPU second in the short-channel reads,
which include their preambles, gaps and eye reads. CPU times were taken while other jobs shared
the machine, and the same decks have taken from two thirds to one and a half times as long
between runs.

In the clean-clone CI run of commit 39ce0c4 (every bench and corner side by side on 8 cores) the
bench printed ``cpu_s`` of 113 (tt), 114 (ss) and 129 (ff) CPU s, within its 150 s budget.

With the 20 ps pattern at ss, lanes 1 and 4 have no centring window. Both sit late of both their
neighbours (lane 1 at +13 ps between -20 and -7 ps, lane 4 at +20 ps between 0 and -15 ps), so
the neighbours' crosstalk lands inside their bits. At the best dly, with dsk at 32, lane 1 still
reads 6 to 8 bits of a 128-bit read wrong and lane 4 reads 2, and the wrong bits lie inside the
sequence rather than at the read start. With the neighbour responses set to zero in a scratch
build of the bench (block runs of one model bench run at ss), the same pattern trains out with
1.46 ps residual. The deskew step cannot move a neighbour's edges, so this row is limited by the
long channel's crosstalk at ss and not by the logic.

On the eye seeds, lanes 1 to 6 agree with the deskew seeds within 0.4 ps at every corner, and the
spread comes from lanes 0 and 7 alone (at tt with 20 ps, +1.0 and +4.8 ps against -1.6 to -0.5 ps
for the others). The short-mode receiver reads -17 mV at zero input at ff.

Skew rows, attempt by attempt
-----------------------------

Each attempt was run with the model bench at the corners named, with block parameters from the
schematic, each from ``tools/bench-run CORNER RUNDIR benches/model.sh --wires 1``. The figures marked "model step" come
from ``build/logic/tisdq-model-bench run`` on the settings and tables of the run named.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Change
     - Residual, injected skew trained out
     - Run
   * - None (the bench as it stood)
     - tt 14.3 ps at 20 ps
     - base_tt
   * - dsk run held three periods a code
     - tt 6.92 ps at 20 ps (eye seeds)
     - held_tt
   * - deskew reads each code on seeds 0x37 and 0x68 at both dly offsets
     - tt 5.82 ps at 20 ps on the eye seeds. Lanes 1 to 6 within 0.6 ps of each other.
     - fix_tt
   * - residual also taken on the deskew seeds (printed beside the row's figure)
     - tt 0.77 ps at 20 ps, ss 1.46 ps at 15 ps (20 ps fails in centring), ff 0.94 ps at 15 ps
       (20 ps finds no deskew window on lanes 1 and 4)
     - fix_tt, fix_ss, fix_ff
   * - deskew run again at half the dly offset when a lane has no window (not kept)
     - ff 20 ps then fails with a code at an end after 21.8 us
     - model step on fix_ff
   * - centring alternates the deskew seeds
     - deskew seeds: tt 1.34 ps at 20 ps, ss 2.16 ps at 15 ps, ff 0.77 ps at 20 ps. Eye seeds (the
       row): tt 6.47 ps, ss 2.16 ps, ff 5.53 ps
     - end_tt, end_ss, end_ff
   * - with a seed a line: deskew reads each code on four seeds (0x37, 0x68, 0x27 and 0x67) at
       both dly offsets (not kept)
     - tt 8.59 ps at 20 ps on eye seeds 0x16, 0x22, 0x43 and 0x79, against 7.94 ps with the two
       deskew seeds on the same eye seeds; training 21.6 us against 17.0 us
     - model step on the tt model bench of commit 4aaeaa3

The four-seed deskew did not bring the residual down, and it took training past 20 us. On the same
trained codes the residual reads 10.13 ps on the bench's eye seeds (0x01, 0x03, 0x05 and 0x0f) and
7.94 ps on 0x16, 0x22, 0x43 and 0x79, so with a seed a line each lane's eye centre moves by several
ps with the data it is read on, and 1,024 bits a lane set it only to within about 2 ps. The row
keeps the bench's eye seeds.

In the bench as it stood, the deskew reads took a new seed at every code. A read that starts with a
lone 1 after the idle line has the narrowest eye of the read, and it fell on the even lanes at some
codes and on the inverted lanes at others. With the dsk table of held_tt and no injected skew, the
inverted lanes then passed from dsk 14 and the others from dsk 28 at the early dly offset, and the
deskew codes ended 6 codes apart (27 against 34). Before that, the falling edge of the dsk table read
20 ps late at code 24. Lane 0 carries the duty detector, and with the 20 ps pattern its dsk code
of 19 moved dcc from 60 to 48 (base_tt), which left every other lane with that duty error.

Fault check
-----------

The planted fault in signoff/faults/dsk_bits.patch swaps dsk's two top code bits. Applied to a copy
of the committed tree and run with ``tools/bench-run tt RUNDIR benches/model.sh
--wires 1``, with the two-fin dsk, it makes the measured dsk table fall from 91.4 ps at code 24
to 66.7 ps at code 32 (rising edge). The 20 and 15 ps patterns fail in deskew, and the 10 ps
pattern trains with 9.56 ps residual on the eye seeds (8.26 ps on the deskew seeds). Without the
fault the same bench gives 5.25 ps on the eye seeds and 1.06 ps on the deskew seeds at 20 ps, so
skew_residual fails at tt with and without the fault, and signoff cannot count the fault as caught
until the row passes. The long and short channels
without injected skew still train, and the short channel reads 102,400 bits with no error.
signoff's own fault check was not run.

Lane replay
-----------

The lane bench ends by running the link model on its own bits, so that the model's eye can be
compared with the transistor eye at the same corner (the agree_height and agree_width rows and the
lane.agree_centre_ps goal). benches/lib/lane_model.sh runs the long channel deck and a long
receiver deck at the lane's corner, then ``tisdq-model-bench replay``. The replay reads the lane's
PWL sources back (victim, both neighbours and the victim's driver enable) on the UI grid through
the whole run, and feeds them to one lane of the link model with the same launch times, gaps and
idle stretches. It then frames the model's sampler input against the lane's sent bits with
``meas::measure_centre``, the code that ``tisdq-meas frame`` uses for the transistor eye. The
codes do not enter the replay, because the lane holds the trims at 32, as the receiver deck does,
and the eye is taken at its own centre.

The model idles low, while the lane's drivers go to high impedance between reads. With the
termination on, an undriven line rests at ground, where a driven 0 puts it (1.2 uV at tt), and
the lane's lines are 0 whenever their drivers are off. The replay checks this UI by UI and refuses
to run otherwise, and it refuses the short mode, whose undriven line floats.

Both eye centres are the time at which bit 0 of the first read has its eye centre, counted from its
launch at the source that feeds the DRAM driver, less half a UI (the frame's ``delay_ps``). The eye
centre is the middle of the flat top of the largest opening between data UIs classed by their sent
bits, within half a UI of the best correlation with those bits. lane.agree_centre_ps is the model's
figure less the transistor's, so a positive value means the model arrives late. The phase search
steps 1/64 UI (1.3 ps), which is the resolution of the centre figures.

You can replay a finished lane run folder without running the lane again::

    tools/bench-run ss RUNDIR bash benches/lib/lane_model.sh --from LANE_RUN_FOLDER [--figures FILE]

--figures names the file holding the transistor eye (lane.fig by default). The replay writes
lane_model.txt in the run folder, with the model's far-pad voltage and sampler input against time.

.. list-table:: Replay figures
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Meaning
   * - mdl_eye_height_mv, mdl_eye_width_ui
     - the model's eye at its centre, every data UI classed by its sent bit
   * - mdl_eye_delay_ps, mdl_eye_correlation
     - the model's eye centre less half a UI, and the correlation there
   * - mdl_eye_height_at_sch_centre_mv
     - the model's opening at the transistor eye's centre
   * - agree_eye_height_pct, agree_eye_width_pct
     - 100 times the magnitude of (model - transistor) / transistor, for the height and the width
   * - agree_centre_ps
     - the model's eye centre less the transistor's

The long receiver deck of the replay ramps at 0.25 mV/ps (Vref plus and minus 225 mV, 1.8 ns
each way) instead of the model bench's 0.8 mV/ps. It simulates 4.6 ns (179 instances, about
33 CPU s at 0.04 CPU s an instance-ns), and the channel deck 6.55 ns at a 2 ps step (about 15 s,
as above). Both took 33 to 46 CPU s together at the three corners on a loaded machine.

The agreement figures of each corner are in the lane bench note (section Model agreement). Each
attempt on the way is below, with its cause and fix under Design failures. Attempts 1 to 3 are
replays on the finished lane runs final/lane_tt, final/lane_ss and final/lane_ff. Attempt 4 is
the committed replay, at tt in a whole lane bench run and at ss and ff on the finished runs.

.. list-table:: Agreement by attempt (height %, width %, centre ps)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Attempt
     - tt
     - ss
     - ff
   * - 1. first replay, receiver deck as in the model bench (0.8 mV/ps)
     - 8.33, 5.41, +7.81
     - 15.09, 11.11, +5.21
     - 12.35, 2.63, +7.81
   * - 2. receiver step from the input's midpoint, centred filter taps
     - 8.34, 5.41, +2.60
     - 15.07, 11.11, 0.00
     - 12.33, 2.63, +2.60
   * - 3. receiver ramp at 0.2 mV/ps (Vref plus and minus 250 mV)
     - 2.82, 5.41, +2.60
     - not run
     - not run
   * - 4. receiver ramp at 0.25 mV/ps (Vref plus and minus 225 mV)
     - 3.02, 5.41, +2.60
     - 12.53, 11.11, 0.00
     - 5.82, 2.63, +2.60

At ss the model's 1s that follow 0s still read up to 130 mV lower at the receiver output than the
transistor's (bits 12 to 19 of the first read). The lane does not probe the far pad. Its voltage recovered from the termination
leg's power matches the model within a few mV at tt, but at ss the termination switch's
resistance changes too much with the level for that recovery to tell the channel from the
receiver, so the cause is not found.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Gating found no window on the long channel with skews of 20 ps both ways.
     - At the behavioural slice's nominal timing the CK rise sat about 0.8 UI into DQ's bit at
       dly 256 and dsk 32. A lane 20 ps early then took the next bit's value at the odd sampler,
       which the behavioural slice's 30 ps edges had hidden.
     - The model places the timing origin mid-UI at those codes. The transistors' own origin is
       still to be measured.
   * - The model bench took 96 CPU s for its trainings alone.
     - Every grid point of every lane went through the 190-tap receiver filter, idle stretches
       included.
     - Points are filtered only when a sampler asks for them, and a line that has been still for
       the length of the response is not filtered at all. The figures did not change.
   * - The receiver run found no operating point at ff.
     - The samplers' SR latches and the bias mirrors had no defined state.
     - The run starts from the bias rails of the channel run's operating point and from each SR
       latch with q low, as nodesets.
   * - The dsk table's falling edge read up to 20 ps late at some codes (code 24 at tt).
     - dsk was held two periods a code, and the measured falling edge was still inside dsk when
       the next code arrived.
     - The dsk run holds each code three periods and measures the middle one.
   * - The residual skew after training was 4 to 14 ps, with the inverted lanes 2 to 6 ps from the
       others even with no injected skew.
     - Deskew read each code on a new seed (see the attempts above), and the late dsk fall edge
       detuned the duty of every lane but lane 0.
     - Deskew reads every code on two fixed seeds, and the dsk table is measured as above.
   * - The residual skew on the eye seeds is 5.5 to 6.5 ps at tt and ff (shared data), and 5.0
       to 9.0 ps at every corner with a seed a line.
     - Deskew centres each lane on the crosstalk of the two deskew seeds. With independent data
       the neighbours' edges land elsewhere in the bit on other reads, most of all where a lane's
       neighbours carry other skews.
     - Not fixed. The row stays on data that training never compared and is unmet at every corner.
   * - The 20 ps pattern finds no centring window at ss.
     - Crosstalk from neighbours 20 to 35 ps earlier closes the eyes of lanes 1 and 4.
     - Not fixed. It needs less crosstalk in the long channel, not a change of the logic.
   * - The lane replay's receiver output crossed zero 6.9 ps after the transistor lane's (mean of
       64 crossings in the first read at tt, spread 1.5 ps), while its far-pad crossings were
       about 1.5 ps late. The transistor far-pad voltage was recovered from the termination leg's
       power.
     - The receiver's step response was cut from the start of its 5 ps input edge, 2.5 ps before
       the input passes its middle. Each filter tap also took the step's change over the grid
       interval ending on its point, which delays a smooth input by half a grid step (2.6 ps).
     - The step response starts at the input's midpoint, and each tap takes the change over the
       interval centred on its point. agree_centre_ps went from 7.8 to 2.6 ps at tt, 5.2 to 0.0 ps
       at ss and 7.8 to 2.6 ps at ff, and the eye sizes moved by less than 0.1 mV.
   * - The replayed eye was 8.3 % (tt), 15.1 % (ss) and 12.4 % (ff) lower than the transistor eye.
       At the eye centres of the tt run the model's 1s sat 13 mV low and its 0s 31 mV high on
       average, while the far-pad levels agreed within a few mV.
     - Each transfer point is the output's mean over one clock period, and on the model bench's
       0.8 mV/ps ramp that period spans 133 mV of input, which rounds the transfer near its
       knees. At -120 mV in, the output where the ramps pass the level averages -347 mV, and the
       period means -331 mV.
     - The lane's receiver deck ramps at 0.25 mV/ps. agree_eye_height_pct went from 8.3 to 3.0 %
       at tt. A 0.2 mV/ps ramp gave 2.8 % but took 58 CPU s of block runs. The model bench's own
       receiver decks still ramp at 0.8 mV/ps, so its eye heights are low for the same reason.
