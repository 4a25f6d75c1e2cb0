Measurements and stimulus
=========================

Every duty, delay, eye, bit and energy figure of the project is computed by
``tisdq-meas`` from ngspice tables, and every bench stimulus that carries bits or
a strobe burst is written by ``tisdq-stim``. Both are thin programs around the
C++17 library ``build/lib/libtisdq-meas.a`` (sources in ``src/meas``), which the
link model also links, so that model and transistor figures are measured the
same way.

Building and testing
--------------------

You build both programs and the library into ``build/`` with ``make -C src``,
and run the known-answer tests with ``make -C src test``. The tests print one
line a case and end with ``N passed, N failed``. One case runs ngspice on a deck
written by ``tisdq-stim``, so ngspice must be on ``PATH``.

Input tables
------------

The measurements read tables written by ``wrdata`` after ``set wr_singlescale``
and ``set wr_vecnames``::

    .control
    run
    set wr_singlescale
    set wr_vecnames
    wrdata out.txt v(xdut.ck) v(xdut.ckb) i(vdd)
    .endc

The first header name must be ``time``. Columns are picked by name, exactly
first, then ignoring case, then with or without ``v()`` around a node name
(``xdut.ck`` finds ``v(xdut.ck)``). The run stops with exit code 2 and a message
on standard error, before any figure is printed, when the file is missing, a
column is missing, a row cannot be read or has the wrong number of values, a
value is not finite, or time does not increase. Usage errors and measurements
that find nothing to measure (no whole cycle, no edge in the window) end the
same way.

Figures go to standard output as ``name = value`` and progress to standard
error. ``--prefix sch_`` puts a prefix in front of every figure name. Times and
levels accept SPICE suffixes (``83.33p``, ``350m``). ``--from`` and ``--to``
limit the window and default to the whole table.

Crossings
---------

A signal crosses a level between two samples on opposite sides of it, and the
crossing time is interpolated linearly between them. A sample exactly at the
level counts as high, so rising and falling crossings always alternate. There
is no hysteresis, so you should probe nodes with clean edges.

Definitions
-----------

Duty (``duty``)
    Whole cycles only, each from a rising crossing to the next, both inside the
    window. ``duty_pct`` is the summed high time over the summed period, so a
    40 % wave reads 40. ``duty_min_pct`` and ``duty_max_pct`` are the extreme
    single cycles. A window that spans a burst gap or a lost pulse mixes in a
    long cycle, and the tool warns when the cycle periods differ by more than
    25 %.

Sampling split (``duty2``)
    For each whole CK cycle in the window, the time from the CK rise to the
    next CKB rise, summed over the summed CK period. This is the share of the
    UI that the even sampler (CK rise) leaves before the odd sampler (CKB rise).
    ``skew_ps`` pairs each CK crossing with the nearest CKB crossing of the
    opposite direction within half a period and averages CKB minus CK, so a
    late CKB reads positive.

Delay (``delay``)
    From each A crossing in the window to the first B crossing of the same
    direction that is at least ``--min-delay`` later (default 0). B crossings
    are searched beyond the window. ``--edge`` picks rising, falling or both
    directions of A, ``--invert`` pairs them with B crossings of the opposite
    direction for an inverting path, and ``--level-b`` gives B its own level. A delay longer than a
    period needs ``--min-delay``, because the next B crossing would otherwise
    belong to the following A edge.

Code steps (``steps``)
    The window list holds one line ``code t_from t_to`` a code (``#`` starts a
    comment), and each code's delay is the mean delay in its window. Codes are
    sorted before they are compared.

    ==================  =====================================================
    Figure              Meaning
    ==================  =====================================================
    ``range_ps``        delay of the highest code minus that of the lowest
    ``step_max_ps``     largest step magnitude between adjacent codes
    ``step_min_ps``     smallest signed step, negative where the delay falls
    ``nonmonotonic``    adjacent codes whose delay does not increase
    ==================  =====================================================

Code sweep (``sweep``)
    The schedule from ``tisdq-stim schedule`` holds one line
    ``code change_s edge_from_s edge_to_s pass`` a code, in time order. Each
    code's input edge (``--edge rise`` or ``fall``) must be the only one of its
    direction in its window, otherwise the input is garbled and the run stops.
    The first code's output edge is the first crossing at least ``--min-delay``
    after its input edge, and every later code's is the crossing nearest to the
    input edge plus the previous code's delay, searched half a period either
    side. A delay can therefore run to several periods, as long as adjacent
    codes differ by less than half a period. A code with no output crossing, or
    with two of the same direction, in that search is lost, and the next code is
    searched from the last delay found. ``--pass`` picks one pass of the
    schedule and ``--shift`` moves its edge windows, for the falling edges of a
    hold. Codes are sorted before they are compared, and only pairs that differ
    by one and are both measured count as steps.

    ======================  =================================================
    Figure                  Meaning
    ======================  =================================================
    ``range_ps``            delay of the highest code minus that of the lowest
    ``step_max_ps``         largest step magnitude between adjacent codes
    ``step_min_ps``         smallest signed step
    ``nonmonotonic``        adjacent codes whose delay does not increase
    ``kept_*``              the four figures above over the measured codes
    ``lost``                codes with no clean output edge
    ``first_lost_code``     lowest lost code, or -1
    ``first_delay_ps``      delay of the lowest code
    ======================  =================================================

    The first four print ``nan`` as soon as one code is lost, so the rows they
    feed get no value, while the ``kept_*`` figures show what the other codes
    did. ``--table`` writes ``code delay_ps input_ps lost`` a line.

Duty change (``duty-change``)
    Reads a rising-edge and a falling-edge sweep table of the same codes. The
    duty shift of a code is its falling-edge delay less its rising-edge delay,
    in percent of ``--period``, and ``duty_change_pct`` is the highest shift
    less the lowest. A lost code in either table makes it ``nan``.

Eye (``eye``)
    The difference P minus N is sampled on a grid of ``--phase-steps`` phases
    a UI, with the grid origin at ``--from``, in every whole UI of the window.
    Each UI is classed as a 1 or a 0 by its sign at the phase being examined.
    The opening at that phase is the smallest level of the 1s minus the largest
    level of the 0s, and ``eye_height_mv`` is the largest opening over all
    phases (its phase is ``eye_phase_ui``, centred on a flat top if several
    phases tie). The classes found at that phase are then held while the phase
    moves away on both sides, and ``eye_width_ui`` is the span over which the
    opening stays above zero, with the zero crossings interpolated between
    phases. With held classes the opening turns negative where the eye is
    closed. A clean NRZ of ±100 mV reads 200 mV and 1 UI, and edges 5 ps early
    and late read 1 UI less 10 ps. ``--out`` writes the folded traces (phase in
    UI, level in mV, a block a UI, two UIs around the eye), which gnuplot draws
    with ``plot "eye.dat" using 1:2 with lines``.

    Note that the classes come from the signal itself, so a sample on the wrong
    side of zero at the best phase is read as the other bit and never closes
    the eye. Errors are counted by ``bits``, and the library takes known
    classes (``eye_opening``) for a known-bits mode.

Framing (``frame``)
    Tells which sent bit each strobe edge takes, from the received signal
    itself. Burst b of the sent file (a burst a line) is launched at
    ``--data-start`` plus b times ``--burst-period``. The data path delay is
    the trial delay, in steps of 1/16 UI up to ``--max-delay`` (2 ns), at
    which the sent bits, as +1 and -1, correlate best with P minus N sampled
    mid-UI. The correlation is normalised so that a clean eye reads 1, and
    below 0.5 the run fails, as it does for swapped inputs. Within half a UI of
    that delay the eye centre is the phase of the largest opening between UIs
    classed by their sent bits (the middle of a flat top). Because the delay
    comes from the correlation, a path of any length lands on the right bit,
    where pairing each launch edge with a later crossing takes the previous
    edge's response once the path is long.

    Every CK rise after ``--clock-from`` that lands inside the first burst's
    data is placed on that grid. Its offset from the nearest centre must stay
    within ``--tolerance`` (0.3 UI), or the edge takes no bit of its own and
    the run fails. The first rise's bit is counted back from each framed rise,
    one strobe period (``--uis-per-edge``, 2) a rise, and the rises must agree
    on it. Every rise up to the end of that data must also follow the one
    before it by one strobe period within half a UI, so a lost or added edge
    fails the run, in the preamble too. The first rise itself is not
    framed, because the first edges after a static preamble come late.

    ===================  ====================================================
    Figure               Meaning
    ===================  ====================================================
    ``bit``              data bit taken by the first CK rise, from bit 0 of
                         the first burst (negative in the preamble)
    ``offset_ui``        mean offset of the framed rises from their centres
    ``offset_worst_ui``  the largest offset in magnitude, with its sign
    ``edges``            rises framed
    ``delay_ps``         launch to eye centre, less half a UI
    ``height_mv``        opening at the centre, classed by the sent bits
    ``width_ui``         span of phases around the centre over which that
                         opening stays above zero (0 for a closed eye)
    ``correlation``      correlation at the data path delay
    ``clock_ps``         time of the first rise
    ``phase_height_mv``  opening at the rises themselves, over every burst
    ``phase_width_ui``   span of shifts of every rise together over which
                         that opening stays above zero
    ``phase_samples``    data bits that the rises land on
    ===================  ====================================================

    Only data UIs are classed, so the first bits after an idle line count and
    the preamble, postamble and high impedance do not. A UI sent as 1 that
    arrives below a UI sent as 0 makes the opening negative: ±200 mV with an
    isolated 1 at -100 mV and an isolated 0 at +50 mV reads -150 mV, where
    classing by the signal's own sign reads 150 mV. The opening at the rises
    is what one sampler sees, so you run ``frame`` once with CK and once with
    CKB to get both sampling phases.

Centre (``centre``)
    The first half of ``frame``, for a signal with no clock beside it:
    ``delay_ps``, ``height_mv``, ``width_ui`` and ``correlation``.

Bits (``bits``)
    The data columns are sampled at every falling crossing of the word clock in
    the window and appended in the order they are named, so
    ``--data q0,q1,q2,q3`` gives q0, q1, q2, q3 of each nibble. Received bit i is
    compared with sent bit i + ``--slip`` wherever both exist. ``bits`` is the
    number compared and ``errors`` the number that differ. ``--search`` tries
    every slip at which the shorter stream lies wholly inside the longer one
    and keeps the one with fewest errors. With ``--bursts`` each line of the
    sent file is a burst, the received stream is cut wherever the clock pauses
    for more than 1.5 times its median edge spacing, and the bursts are compared
    pair by pair at one slip (a negative slip skips received preamble bits). The
    burst counts must agree. ``--received`` writes what was sampled, a burst a
    line.

    One sampler of a bank of K (the even sampler of two, say) takes every K-th
    DQ bit. ``--first-bit N --every K`` with ``--bursts`` compares received
    bit i of each burst with sent bit N + K i of that burst, where N comes from
    ``frame`` and may be negative for bits taken before the data.

Codes (``gate-code``, ``centre-code``)
    ``gate-code`` reads the gate's fine delay at two or more codes (lines
    ``code delay_ps``, codes 0 and the last among them, rising) and places en
    on the controller grid: the latest grid time from which the code-0 delay
    still reaches ``--target``, then the code whose interpolated delay comes
    nearest. It fails when the table does not rise or spans less than one grid
    step. ``centre-code`` moves a clock edge onto the nearest eye centre with
    a delay line, from the edge at a reference code and either a slope or the
    edge at a second code. A duty step that holds the strobe centre moves the
    rise by half its share of the period, and ``--duty-from`` and
    ``--duty-to`` make up for it. A code outside the line's range fails.

Energy (``energy``)
    The branch current of each named source (``i(vdd)``, negative while the
    source delivers) is integrated by trapezoids over the window and multiplied
    by ``--vdd``. ``power_mw`` is the delivered power summed over the sources,
    and ``--bits N`` adds ``energy_pj_per_bit``, the energy over the window
    divided by N.

Replay of a lane run (``tisdq-model-bench replay``)
    The link model replays a lane run from the run's own PWL sources, read
    back from its deck fragments. Bit k of a line is its level at the middle
    of UI k of a grid that runs through the whole run, high above half the
    supply, and every threshold crossing must lie within 1 ps of a UI
    boundary, or the replay fails. A level may be a ``{..}`` expression of
    vdd. The model's eye is then framed with the code of ``centre``, against
    the same sent file, launch times and burst period as the transistor eye.
    An agreement figure is 100 |model - transistor| / transistor, and a
    transistor figure of zero or less fails the replay. The known-answer tests
    read bits written by ``tisdq-stim``'s own PWL code back with idle UIs
    either side, read supply expressions, refuse edges off the grid or before
    it, and check the agreement's arithmetic.

Stimulus
--------

``tisdq-stim`` writes complete ngspice voltage sources with ``+`` continuation
lines to standard output. Every edge is a linear ramp of ``--rise`` centred on
its nominal time, so the mid-level crossing falls exactly on it and duty and
alignment are exact at the source. Levels are numbers or parameter expressions
(``--high {vdd}`` is the default, ``--low 0``).

PRBS7 (``prbs7``)
    x^7 + x^6 + 1, each new bit the XOR of the bits 7 and 6 places before it.
    The seed (1 to 127) holds the previous seven bits with the oldest in bit 6,
    and the output starts with the first new bit. Seed 127 gives
    ``0000001000001100``.

Bits (``pwl``)
    Bit i holds from ``delay + i ui`` to ``delay + (i + 1) ui``, and the line
    sits at bit 0 before the delay. ``--enable`` adds a second source from a
    file of 0/1 per UI on the same grid.

Strobe (``dqs``) and data (``burst``)
    A burst starts at ``--delay`` and repeats after ``--gap`` of high
    impedance.

    ==================  ============  ==========================================
    Part                Periods       Lines
    ==================  ============  ==========================================
    static preamble     ``--static``  true low, complement high (default 4)
    toggling preamble   ``--toggle``  toggling (default 4)
    data                ``--data``    toggling, two DQ bits a period (default 8)
    postamble           ``--post``    toggling (default 4)
    tail                ``--tail``    true low, complement high (default 2)
    ==================  ============  ==========================================

    Each toggling period starts with the true line's rise and holds it high for
    ``--duty`` percent of the period, and the complement is its exact inverse.
    The enable rises at the start of the static preamble and falls at the end
    of the tail. ``burst`` takes the same timing options, so its enable is
    identical, and starts DQ data bit 0 on the first data period's rising
    strobe edge. DQ rests at ``--idle`` (default 0) outside the data. A single
    ``--seed`` runs on from burst to burst, and a list gives each burst its own
    seed. ``--skip N`` drops the first N bits of a single seed's stream, so an
    aggressor can carry the victim's sequence N bits on. ``--sent`` receives
    the data bits, a burst a line, ready for ``bits --bursts``, and
    ``--figures`` receives ``prbs_skip``, ``prbs_positions`` (positions of the
    127-bit period that were sent) and ``prbs_least_sends`` (the fewest sends
    of any position). 254 bits of one running sequence send every position
    twice.

Code schedules (``schedule``) and code pins (``codes``)
    A schedule steps codes ``--first`` to ``--last`` (every ``--step``, with
    the last always included), ``--hold`` periods a code. The input edge
    measured for a code is edge ``--measure`` of its hold, counted from
    ``--first-edge``, and its window is a quarter period either side. A code
    changes midway between the passages of two measured edges through the coded
    part of the block, where a passage ends at the input edge plus the delay
    estimate and lasts ``--passage`` (or the whole delay, with
    ``--passage-delay``). Estimates come from a sweep table (``--estimate``),
    linear between its codes and held beyond them, and are zero without one.
    ``--passes 2 --pass-shift T`` steps the codes again with every measured edge
    T later, for the falling edges. ``codes`` turns a schedule into one PWL
    source a bit, ``V<pin><k>`` on node ``<pin><k>``, carrying bit
    ``--shift`` + k of the code, with ``--rise`` ramps centred on each change.

Command lines
-------------

=========================  ====================================================
Command                    Figures
=========================  ====================================================
``duty FILE SIG``          ``duty_pct duty_min_pct duty_max_pct period_ps
                           cycles``
``duty2 FILE CK CKB``      ``duty_pct ck_duty_pct skew_ps period_ps cycles``
``delay FILE A B``         ``delay_ps delay_min_ps delay_max_ps edges``
``steps FILE A B``         ``range_ps step_max_ps step_min_ps nonmonotonic
                           codes``
``sweep FILE IN OUT``      ``range_ps step_max_ps step_min_ps nonmonotonic
                           kept_* codes steps lost first_lost_code
                           first_delay_ps``
``duty-change RISE FALL``  ``duty_change_pct duty_shift_low_pct
                           duty_shift_high_pct codes lost``
``eye FILE P N``           ``eye_height_mv eye_width_ui eye_phase_ui eye_uis``
``frame FILE P N CK``      ``bit offset_ui offset_worst_ui edges delay_ps
                           height_mv width_ui correlation clock_ps
                           phase_height_mv phase_width_ui phase_samples``
``centre FILE P N``        ``delay_ps height_mv width_ui correlation``
``bits FILE``              ``errors bits slip`` (and ``bursts``)
``energy FILE CURRENT``    ``power_mw`` (and ``energy_pj_per_bit``)
``gate-code``              ``enable_s code residual_ps``
``centre-code``            ``code``
=========================  ====================================================

``tisdq-meas --help`` and ``tisdq-stim --help`` print every option.
