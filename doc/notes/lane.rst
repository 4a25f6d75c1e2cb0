The lane bench
==============

The lane bench (benches/lane.sh, bench lane in signoff/tisdq.toml) carries PRBS7 from the DRAM
driver through pads, the long channel with termination on and both aggressors switching, into the
transistor slice, and compares every data bit that comes out of the two demuxes with the bit that
was sent. Every block of the data path and of the strobe path is transistors; the only ideal parts
are the bench's sources, the channel ladders and the ideal R and C inside the blocks.

How a run finds its codes
-------------------------

The codes are found by the bench at the corner it runs at, from transistor runs, in this order:

1. A DC run of the drivers, channel and termination gives the victim's two far-end levels. Vref is
   their mean, applied through 200 ohm. The same run gives the bias rails.
2. A strobe-path run (DQS drivers, DQS channel, rxdqs, gate held open, dcc, dly, dist, dsk, ckgen,
   both samplers and both demuxes as loads) steps the dcc and dly codes inside one transient. It
   gives the strobe path delay from the DQS driver input to the CK pin, the sampling split (CK rise
   to CKB rise over the period) at dcc codes 64 and 80, and the CK delay at dly codes 256 and 320.
3. A data-path run (DQ drivers, DQ channel, termination and the three receivers) gives the data path
   delay and the phase of the eye centre at the sampler input.
4. The dcc code is set from the split's slope to bring the split to 50 %. The dly code moves the CK
   rise onto the eye centre, after allowing for the half of the duty step that moves the rise.
5. A gate-only run measures the fine delay from en to the opening at codes 0 and 31. en rises on
   the 750 MHz controller grid, and the fine code places the opening in the middle of the static
   preamble.
6. The lane itself runs eight BL32 bursts, each with a 4-period static preamble, a 4-period
   toggling preamble, 16 data periods, a 4-period postamble, 2 periods of static low and 18 periods
   of high impedance. en falls between bursts, after the last nibble has left the demux. The bursts
   run as four independent parts of two bursts each, with their own PRBS7 seeds, side by side.

The bits are compared by position. From the measured path delays the bench works out which DQ bit
the first CK edge takes, and so which sent bit each demux output must hold (the first nibble after
run rises holds no stream bits, and the next holds the toggling preamble). No alignment search is
made, so a framing error shows up as errors.

The sampler trims are held at code 32 and the dsk code at 32 in this bench. A single bit has no
neighbour to deskew against, and the lane has no mismatch, so the offset trim search belongs to the
offset bench, which is not built yet.

Figures
-------

Energy is the mean power from the IP supply during the data of one burst, divided by 12 Gb/s. The
neighbours' receivers sit on their own supply and are not counted. Termination power is that of the
victim's termination leg, and driver power is that of all five DRAM drivers.

.. list-table:: Clean-clone run of .ci/run for this landing, tt (schematic)
   :header-rows: 1

   * - Figure
     - Value
   * - codes found (gate, dcc, dly)
     - 23, 65, 154
   * - sampling split at the sampler pins
     - 50.95 %
   * - bit errors
     - 59 in 256; 0 in the 128 bits of parts 1 and 3
   * - eye at the sampler input (worst part)
     - 497 mV, 0.59 UI
   * - energy, IP supply
     - 0.137 pJ/bit (1.65 mW)
   * - termination and driver power
     - 0.75 mW and 13.4 mW

At ss the strobe and data calibrations ran (split 39.6 % at dcc code 64, 0.74 % a code), and the
gate-only run stopped the bench, because its windows are 2.2 ns long and the gate's fine delay
reaches 2.37 ns at ss. At ff the strobe calibration's operating point does not converge.

Design failures met on the way
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The far pad swung to 0.48 V instead of about 0.39 V.
     - The termination switch carried 35 ohm at these levels, so the leg was 77 ohm.
     - The switch was widened to 560 fins, and the leg is 48 ohm at tt.
   * - The slice's operating point did not converge.
     - Latches, counters and bias loops with no defined state from ngspice's own guess.
     - gmin of 1e-10 S and a nodeset of the bias rails from the DC run. At ff this is not enough,
       and the lane does not run there yet.
   * - A transient started with uic sat with no strobe for 4 ns.
     - 20 uA had to charge the gate load of every bias mirror from 0 V.
     - The operating point is used instead of uic.
   * - Transients stopped with "timestep too small" at a channel node or inside rxdqs.
     - Trapezoidal integration of the ladder, and the kit's FinFET model at a 2 ps maximum step.
     - Gear integration, a 1 ps maximum step, and a rerun at half the step when a run still stops.
   * - At tt rxdqs lost the first two preamble pulses after the static preamble, and at ss it
       passed no strobe.
     - Each side of the first-cut rxdqs was sliced against a fixed trip point, and a long static
       level or the smaller swing at ss moved each side away from it.
     - rxdqs now has a self-biased second stage that answers the difference of its inputs.
   * - Parts 0 and 2 of the tt lane compared every bit one place off (59 errors).
     - The bench picks the DQ bit of the first CK edge from the mean data crossing delay, and the
       strobe lead came within 0.1 UI of a bit boundary.
     - Open: the framing must come from the eye centre or from a framing step.
