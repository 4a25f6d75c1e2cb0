Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
specification and the plan only. Each fault below was shown with a failing case. The fix was taken
into the plan, and the last column names the test or run that covers it. A second reading of the
plan gave cases R1 to R6, which follow the first table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The duty detector averaged the idle strobe between bursts, so back-to-back BL16 reads
       settled the loop at 64 % duty.
     - serious
     - Duty correction runs only in a continuous read, and decisions start once the filters settle.
     - strobe bench (continuous strobe through the gate with cont high); logic bench on the
       behavioural slice (reads with gaps, every duty decision after 20 ns of running strobe).
       The link model is not yet built.
   * - D2
     - A gate enable on the 1333 ps controller grid misses the 667 ps preamble window for 62 % of
       round-trip delays.
     - serious
     - The gate opens at the first low strobe after en plus a 5-bit fine delay, and closes itself
       after 4 + BL/2 + 4 falling edges.
     - gate unit bench (fine range and step); lane bench (bursts separated by high impedance);
       logic bench on the behavioural slice (round trip swept over a controller period, reads of
       1 to 4 bursts closing by count).
   * - D3
     - Free-running dividers rotated the word framing from burst to burst and stranded the last
       nibble.
     - serious
     - Dividers are reset between bursts and released by the gate's run, and the toggling
       postamble pushes the last nibble out. wclk is CK/4.
     - lane bench, every bit of every burst compared by position.
   * - D4
     - Trimming with the pad tied to Vref fought the termination and offset the receiver by tens of
       mV.
     - serious
     - rxamp carries a series switch from the pad and a shunt to Vref behind it, on its cal pin.
     - rxamp unit bench; the offset bench is not yet built.
   * - D5
     - The model had no strobe-to-data timing origin, so its centre code ignored about 0.5 UI of
       insertion delay.
     - serious
     - The model bench and the lane bench measure the DQ and DQS flight, the strobe path and the
       sampler aperture on the transistors at their corner, and the model prints each sampler's
       flip code from them. The lane runs at the logic's codes and prints the flip codes beside
       its codes, its CK and CKB offsets from the eye centres and its error count. The strobe path
       came out 3.7 to 4.8 UI longer than the DQ path, not 0.5 UI.
     - model bench (model.log); lane bench (ck_offset_worst_ui, mdl_first_ck_bit against
       sch_first_ck_bit, errors).
   * - D6
     - A single-pole detector filter could not meet ripple and settling together, and a 3 sigma
       comparator offset pinned one chop-phase code at a rail.
     - serious
     - Two poles a pin, a phase code at either end fails the step, and the dcc range covers the
       phase spread.
     - strobe bench at nominal and at plus and minus 3 sigma comparator offset.
   * - D7
     - A dcc range of 14 % was used up by the channel, which brings a 40 % strobe to about 35 %.
     - serious
     - dcc range of at least 20 % with steps of at most 0.6 %, and rxdqs bandwidth of at least 14 GHz.
     - strobe bench at 40 % and 60 %, reporting the codes used and their distance from the ends.
   * - D8
     - Coarse taps and a fine range starved from a fixed reference could not join at both ss and ff.
     - serious
     - The 6-bit current DAC blends adjacent taps, so the fine range is one tap at every corner.
     - delay bench, tap boundary steps at every corner.
   * - D9
     - The trim range left out the receiver offset times its gain.
     - moderate
     - rxamp input sigma of at most 5 mV, and trim of at least 80 mV each way in steps of at most 3 mV.
     - offset bench, not yet built.
   * - D10
     - The CI run did not fit its 30 minute aim.
     - moderate
     - Codes are stepped inside one transient, 8 taps plus 64 blends are swept instead of 512
       settings, and long sweeps are make targets.
     - the bench CPU table in the README.
   * - D11
     - No single input pair covers the receiver common mode from 0.15 V to 0.40 V.
     - serious
     - rxamp and rxdqs carry an NMOS and a PMOS pair summed into one load.
     - rxamp and rxdqs unit benches in both modes; the short-channel lane is not yet built.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In a BL32 continuous read the gate closes itself after 24 falling edges (4 ns), so the
       detector averages a parked strobe for most of each 21.3 ns decision and drives the code to
       an end.
     - serious
     - gate has a cont input that masks the self-closing count, so the strobe reaches the sampler
       pins for the whole duty step. The gate closes when en falls.
     - gate unit bench (cont held high); strobe bench runs its strobe through the gate with cont
       high.
   * - R2
     - The strobe path is longer than the data path by one or two strobe periods depending on the
       corner, so a frame started at the first CK edge puts bit 0 in a different place at ss and
       ff. A self-synchronising checker or a bench that searches for alignment would hide it.
     - serious
     - The lane bench finds from its measured path delays which DQ bit the first CK edge takes and
       compares every burst at that fixed position. A framing step in gather (a marked burst and a
       bit slip) belongs to the logic.
     - lane bench (strobe lead printed beside the errors); framing step in the logic, with the
       slip checked in the logic bench on the behavioural slice.
   * - R3
     - ckgen skew between CK and CKB moves the split between the even and odd samplers while both
       pins keep 50 % duty, and neither the detector nor a one-pin duty figure sees it.
     - serious
     - Duty is measured as the interval from a CK rise to the next CKB rise over the period, at the
       sampler pins. ckgen drives CKB through a transmission gate matched to CK's inverter, with a
       cross-coupled pair, so the crossing skew stays near 1 ps.
     - tisdq-meas duty2 in the strobe and lane benches; ckgen unit bench for the skew.
   * - R4
     - run falling at the gate's last edge resets the demux while the last edges are still in the
       delay path, so the last data nibble is lost at some codes and corners.
     - serious
     - run stays high after the gate closes and falls only with en, which the logic lowers between
       bursts.
     - gate unit bench; lane bench, every nibble of every burst compared.
   * - R5
     - A late fine code leaves the gate open one edge short, and the next burst's first edge then
       completes the old count and shuts the gate in the preamble.
     - serious
     - en is a level held through the burst. While en is low the gate is shut and its counter and
       latches are cleared, which is also the power-up state.
     - gate unit bench (a burst with lost edges followed by a clean burst).
   * - R6
     - With dly ahead of dcc, a 32 % strobe at ss loses its high pulse in the slow tap edges before
       the corrector sees it.
     - serious
     - dcc is placed between gate and dly, so dly carries a strobe near 50 %. The detector stays at
       the sampler pins.
     - strobe and lane benches (path order rxdqs, gate, dcc, dly, dist, dsk, ckgen).

Review of the first lane
------------------------

The first lane (tt only) was read as netlists, benches and waveforms, and its CI was rerun on a clean
clone. Each finding below was shown with a failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The eye classed each UI by its own sign, so a wrong-side bit moved into the other class
       (150 mV read where the sent bits give -150 mV), and it folded preamble and idle UIs.
     - serious
     - The eye is classed by the sent bits over data UIs only, and is also printed at the CK and
       CKB edges.
     - known-answer test frame_classes_by_the_sent_bit; lane bench figures sch_eye_height_ck_mv and
       sch_eye_height_ckb_mv.
   * - L2
     - Framing from the mean crossing delay took the previous edge's response on a 460 ps path,
       and two parts compared one bit off.
     - serious
     - The delay comes from the correlation with the sent bits, and each clock rise is framed on the
       run's own eye grid, failing beyond 0.3 UI.
     - frame tests; lane bench at every corner (ck_offset_worst_ui, ckb_offset_worst_ui).
   * - L3
     - detclk and chop were tied low in the lane, and trims and dsk sat at code 32.
     - serious
     - The lane clocks the detector and toggles chop; the codes come from the logic on the model.
     - lane bench (detector clocked, every code from the logic trained on the model at its
       corner, lane 3's trims and dsk included).
   * - L4
     - The PRBS covered 101 of 127 positions and one aggressor was the victim 2 UI later.
     - moderate
     - One running PRBS7 over the run, aggressors 42 and 85 bits on, positions printed.
     - stimulus tests (burst_skip_offsets_the_sequence, prbs7_coverage_counts_positions); lane
       figures prbs_positions and prbs_least_sends.
   * - L5
     - The delay bench covered 78 of 512 dly codes, and a lost dsk code ended the bench.
     - serious
     - Every code is swept, and a lost code fails only its own rows.
     - delay bench at every corner.
   * - L6
     - Period unwrapping, adjacent-code figures, framing and code arithmetic lived in awk.
     - moderate
     - They moved into the C++ measurements with known-answer tests.
     - tests of frame, bits (take_every), gate-code and centre-code, and of the delay sweep.
   * - L7
     - The benches judged deck logs by their own patterns, and an undefined end time passed.
     - moderate
     - Each deck's final log goes to the command output, and the end time must be a number.
     - every command bench through benches/lib/common.sh.
   * - L8
     - The lane cost 23 CPU s a compared bit: 1,900 instances, four ngspice runs at once.
     - serious
     - A leaner gate, demux and sampler, one ngspice run of seamless BL32 reads.
     - README CPU table from the clean-clone CI run of fe00c3b (8.9 CPU s a compared bit at tt);
       the lane is still over its 1,500 CPU s budget (signoff/pending, lane-cpu).
   * - L9
     - dcc ran out of range at ss and its centre moved 0.8 to 3.2 ps a code.
     - serious
     - Equal mirror depth on both rails and complementary DACs.
     - dcc unit bench at every corner; the strobe bench (duty rows) at every corner in the
       configuration.
   * - L10
     - dly missed its step at ss (2.99 ps) and its monotonicity at ff.
     - serious
     - Make-before-break dump switches and the same pass-gate positions in both trees.
     - delay bench, every code, every corner.
   * - L11
     - ff had no operating point, and tt and ss started from metastable latches.
     - serious
     - Every latch clears while en or run is low; decks start from the operating point with the
       slice's bias rails as .nodeset.
     - gate, demux and sampler unit benches (operating point with en or run low); lane at ff.
   * - L12
     - dsk was short at ff, lost the strobe at ss and moved the duty.
     - serious
     - Stages with transmission-gate switches and PMOS and NMOS capacitors.
     - delay bench dsk rows at every corner, with shadow-held load cells so that a code settles within
       one period (dsk note).
   * - L13
     - The sampler's trim bank outweighed its pair and its step followed the supply.
     - serious
     - A trim pair the size of the input pair, driven by R-2R ladders.
     - offset bench, 16 seeds at every corner.
   * - L14
     - ckgen's CK to CKB skew (1.15 to 1.59 ps) was invisible to the duty loop.
     - moderate
     - Matched output stages and a cross-coupled pair on the pins.
     - ckgen unit bench (0.15 ps at most); the project row ckgen_skew of the delay bench, nominal and
       mismatch seeds 1 to 8, at every corner.
   * - L15
     - No fixed-seed mismatch existed.
     - serious
     - tisdq-mismatch draws each device's delvtrand from a hash of the seed and its path below the
       slice's top cell.
     - mismatch tests; offset bench.
   * - L16
     - rxdqs's 1.5:1 buffers and low long-mode gain moved the duty.
     - moderate
     - 1:1 buffers, more first-stage gain and a cross-coupled load.
     - rxdqs channel bench at 40, 50 and 60 % at every corner.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The first revised budget came to about 15,600 CPU s.
     - serious
     - Every bench sized as instances x ns x 0.04 before it is built, the total at 14,000 CPU s.
     - README CPU table from the clean-clone CI run of b5fdc7b: the whole signoff run took
       11,954 CPU s of user time with the fault reruns against the 12,000 of the present budget,
       and 12,737 in the run of 59203f7 (signoff/pending, signoff-cpu).
   * - V2
     - A continuous read never closed the gate by count.
     - serious
     - cont extends the count while it is high and the logic drops it before the last burst.
     - gate unit bench (one and three seamless bursts); lane bench reads of four seamless bursts;
       logic bench round-trip sweep over reads of 1 to 4 bursts.
   * - V3
     - A linear receiver in the model read 26 % and 43 % high.
     - serious
     - The receiver enters the model as its large-signal transfer with both samplers clocked.
     - model bench; the lane bench's agreement rows (the model replayed on the lane's own bits).
   * - V4
     - Mismatch keyed to the whole instance path gave the lane another die's trims.
     - serious
     - The key is the path below the slice's top cell.
     - offset bench; the lane runs no mismatch yet.
   * - V5
     - A detector that senses the split moves the error instead of removing it.
     - moderate
     - The two-pin detector stays, and ckgen holds its skew under 0.5 ps.
     - ckgen unit bench; the project row ckgen_skew.

Review of the corners landing
-----------------------------

A review of the landing that carried PRBS7 through the long channel at every corner read every
netlist, corner bench, the logic and the model, and ran cases that the benches never used. E1 to
E14 are taken into the design and the benches, and a fix that leaves a row unmet stands in
signoff/pending under the key named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The duty rows were judged on two behavioural sources replaying one pad period, with no
       driver, channel, pad or termination and the detector idle.
     - serious
     - The check bursts run on the real DQS path (two drv40, the long DQS ladders, pads and
       termination), with the detector clocked and chopping and the samplers and demux clock
       inputs as loads.
     - strobe bench at tt, ss and ff (duty_min, duty_max, duty_inputs).
   * - E2
     - The delay bench changed the dly code while edges were in the line, and ckgen drove 1.5 fF
       capacitors.
     - serious
     - Every code changes with the strobe stopped and is read settled, with the settling error
       printed; ckgen drives both samplers and the demux clock inputs. The first code of each
       dly deck then read up to 1.08 ps late at ss, because the line still settled after its
       warm-up, so twenty unmeasured slots of the codes before it start each dly deck. The dly
       decks run at a 2 ps maximum step, which moves a rising step by at most 0.051 ps against
       1 ps (delay bench note, Simulation step).
     - delay bench at tt, ss and ff (dly and dsk rows, ckgen_skew, settling errors); dly unit
       testbench read settled.
   * - E3
     - dly stepped back at every tap boundary when settled, and its duty moved 5.2 % over the
       taps at ss.
     - serious
     - A tap-buffer copy on every mid node (duty change at ss 5.31 to 2.03 % in the settled unit
       testbench) and 12-fin tap mirrors (ss boundary step 3.42 to 1.15 ps). Read settled over every
       code, the line still steps back at tap boundaries and steps 3.5 ps at ss, and the attempts
       are in the dly note. Its duty still moves with the code (2.78 % over 44 codes at ss in the
       unit testbench). One blend for each strobe edge brought that to 1.4 points but left 5.3 ps
       boundary steps at 292 devices, so it was not adopted.
     - delay bench at every corner; dly unit testbench at every corner and crossing;
       signoff/pending (dly_step, dly_monotonic, dly-duty).
   * - E4
     - The model's timing origin was placed mid-UI, and dly, dcc, the gate step, the detector,
       offset, trim step and aperture were nominal.
     - serious
     - Parameter decks in the model bench, and the same decks in the lane bench, measure the DQ
       and DQS flight, the strobe path from the pads to the sampler clock pins at three dcc codes,
       dly and dsk read settled, the gate, the sampler's offset, trim step and aperture, and the
       detector at the corner, and model.log prints every parameter with its source and the flip
       codes. The measured origin put CK 3.7 to 4.8 UI behind its own DQ edge and on a data edge
       at tt, which failed gating everywhere until gating counted shifts from a found base and
       gating and framing retried 128 dly codes away. round_trip_ps, the idle chatter and
       wclk_delay_ps stay nominal.
     - model bench at tt, ss and ff (every model row); lane bench on the logic's codes;
       signoff/pending (model, model-cpu, skew_residual, skew_injected).
   * - E5
     - Training and the judged reads used one PRBS7 on every lane, so crosstalk read as skew.
     - serious
     - Every lane and outer line carries PRBS7 from a seed of its own, derived alike in the DRAM
       model and the logic's checker, and no lane is inverted. The residual skew is taken from each
       lane's eye centre over 1,024 bits a lane of reads whose line seeds no compared training read
       carried. The skew rows fall on that data (model note).
     - model bench at tt, ss and ff (skew_residual, skew_injected); the lane-seed known-answer
       tests of ``make -C src test``; signoff/pending (skew_residual, skew_injected).
   * - E6
     - With 60 % strobe duty and 20 ps of DQ skew the whole byte failed gating.
     - serious
     - Gating decodes only the CK samplers' bits, which strobe duty does not move, and takes the
       shift that five of the eight lanes read. Framing runs after the duty step. The slice gives
       the logic no signal of the strobe alone, so the untrained CK rise must still fall inside its
       bit pair on five lanes.
     - logic bench cases at 40 % and 60 % duty with +20 ps, -20 ps and both alternating skew
       patterns; signoff/pending (gating-strobe).
   * - E7
     - The link model's bit runs carried no jitter or noise.
     - moderate
     - Every link-model bit run draws 0.5 ps rms Gaussian jitter on data and on strobe edges and
       1 mV rms at each sampler decision from a fixed seed, and the BER estimate reads the same
       parameters.
     - model bench at tt, ss and ff (short-channel rows, ber_width); the seeded-draw tests of
       ``make -C src test``.
   * - E8
     - A failed training left the duty loop running, so a host write to dcc was lost.
     - moderate
     - A failure holds the duty loop stopped and leaves every code to the registers. A host write
       of dcc, dly or dsk during a read is applied when the read ends.
     - logic bench case duty_timeout_then_host_dcc (duty step timed out, dcc, dly and dsk written
       during the read in flight, read back and checked over five later reads).
   * - E9
     - A table cut inside its last number (7.000000e-0 read as 7 V) printed figures and exited 0.
     - moderate
     - Every reader of a table, row or settings file refuses a last line without its newline,
       and the wrdata reader refuses a number with trailing characters.
     - measurement tests rows_refuse_a_cut_last_line, table_refuses_a_row_cut_inside_its_last_number,
       table_refuses_a_number_with_trailing_characters and the cut and trailing cases of
       tool_input_errors_exit_2.
   * - E10
     - The dly DAC rails, the starved-stage sources of dly and dcc, the dcc legs, the dsk plates,
       the gate and demux stacks, bias and the slice's bias rails carried no wire load.
     - moderate
     - 0.15 fF times cspread and wires on every local net. The loads gave 3 errors in 80 bits in
       demux_tb at ss, mended by reordering one capture-latch pair. They made dcc lose codes 0 to
       15 and 113 to 127 at ss, mended by 4-fin restoring stages over thirteen stages, so the
       duty loop's span is now the whole code. The dsk plate wire grows with each cell's weight,
       so its weights stay binary at any wire factor, and two-fin switches with eight-fin plates
       bring its step at ss back under 1.5 ps.
     - delay, strobe, lane and offset benches; demux_tb; dcc_ends_tb at every corner and crossing
       (signoff/pending, dcc-range at three crossings); the delay bench's dsk decks at wires 1
       and 2 (signoff/pending, dsk-wires2-step).
   * - E11
     - The offset bench trimmed with a search of its own, and its before-trim figures were
       computed from the final code.
     - moderate
     - One 6-decision successive approximation with an end check in the logic, which the bench
       runs decision by decision; the before-trim figures are named as computed.
     - known-answer test offset_trim_logic_and_bench_agree; offset bench at tt, ss and ff; the
       sampler_trim_polarity fault.
   * - E12
     - rxamp's output common mode fell to 0.344 V at ss cold against the samplers' 0.40 V floor,
       and the sampler's trim step reached 7 mV at ff.
     - serious
     - Common-mode feedback to 0.63 vdd (0.417 to 0.465 V over the nine corners and crossings),
       code buffers 44 times below the ladder resistors (mean trim step 2.67 to 3.06 mV).
     - rxamp_tb and sampler_tb at the locked corners and the six crossings; offset bench.
   * - E13
     - Every bench fed bias a fixed 20 uA.
     - moderate
     - The reference current is 20 uA over rspread in every bench, as a bandgap voltage over an
       IP resistor. The gate's fine delay then misses its range at ff_hot, tt_rc_low and ss_rc
       and its step at ff_rc.
     - every bench; gate_delay_tb at the crossings (signoff/pending, crossed-gate-range and
       crossed-gate-step).
   * - E14
     - The split held only for a settled, continuous strobe at dly 256; over a read burst at ss it
       drifted from 49.4 to 54.1 %.
     - serious
     - The split is taken over every data period of a BL16 burst from high impedance at dly 0,
       256 and 511, with the code the loop finds there; rxdqs gains a source-degenerated input
       pair against the channel's duty error.
     - strobe bench at tt, ss and ff; signoff/pending (duty_min at ss, and at the slow crossing
       at −40 °C, which the strobe bench does not run).
   * - Step
     - Gear integration at a 1 ps maximum step read a strobe check burst's split up to 0.22 %
       high and its CK edges 2.3 ps late against Gear at 0.5 ps (ff check deck, 60 % input at
       dly 511).
     - moderate
     - The strobe decks but the detector's integrate trapezoidally at 1.5 ps (0.04 % and 1.6 ps
       off). The lane decks keep Gear at 1 ps, because 1.25 and 1.5 ps stopped the ff lane deck
       and 1.5 ps moved the tt eye width by one bin. Every deck keeps only the vectors it writes.
     - strobe note (Integration and run time), lane note (Maximum step), delay bench note
       (Simulation step).
   * - Edge
     - The dly step and monotonicity rows read only the rising edge, yet the falling edge (the CKB
       rise) steps back 7 times at ff.
     - moderate
     - Both edges are printed, and the worse is judged.
     - delay bench; signoff/pending (dly_monotonic, dsk-fall-edge).
