dist, dsk and ckgen
===================

dist
----

dist buffers the corrected, delayed strobe onto the byte's distribution wire (4 fF) and carries
seven copies of a dsk input stage with their first loads, which stand for the other bits of the
byte.

dsk
---

dsk is the per-bit strobe deskew. Two inverter stages, one after the other, each carry a
binary-weighted bank of switched MOS capacitors (1 to 32 units, a unit being a 1-fin switch and a
2-fin capacitor). Gate capacitance is used instead of ideal capacitors, because ideal capacitors
follow cspread and would widen the ss to ff ratio of the delay beyond what the 1.5 ps step and the
48 ps range allow together. An off unit holds its capacitor node at vss through a 1-fin NMOS, so no
node floats (the first cut had floating nodes and its operating point did not converge). A first
cut had five inverting stages and turned the strobe over; the output buffer was cut to one stage.

.. list-table:: Delay at 3 GHz, codes 0, 1, 31, 32 and 63 (benches/unit/dsk_tb.sp, schematic)
   :header-rows: 1

   * - Corner
     - Rising range (ps)
     - Falling range (ps)
     - Step 0 to 1, rising (ps)
     - Step 31 to 32, rising (ps)
   * - tt
     - 60.7
     - 68.0
     - 0.89
     - 0.67
   * - ss
     - 80.7
     - 86.0
     - 1.18
     - 0.89
   * - ff
     - 49.9
     - 56.7
     - 0.73
     - 0.55

The falling edge slows more than the rising edge as the code rises, so the duty at the output
changes by up to 6.8 ps over the code at ff, which is more than the plan's 0.5 %. The duty loop
measures at the sampler pins, after dsk, and the last duty correction follows the deskew step, so
this error is corrected at the code in use. The full sweep of every code is the delay bench's.

ckgen
-----

ckgen makes CK and CKB for the sampler clock pins from the deskewed strobe. An input inverter
drives both sides. The true side is an inverter and the complement side an always-on transmission
gate, so each side inverts the strobe once less than the other and both sides have the same number
of stages. A cross-coupled pair ties the two halves together, two matched output stages (4/6 and
12/16 fins) follow, and a second cross-coupled pair of 4 fins ties CK to CKB.

Each CK edge and its CKB edge pass one NMOS and one PMOS edge in the output stages, so those stages
cancel. The skew is set ahead of them. CK rising and CKB falling is the inverter's PMOS against the
pass gate's NMOS, and CK falling and CKB rising is the inverter's NMOS against the pass gate's
PMOS, so the two skews are tuned separately: the pass gate has 2 NMOS and 10 PMOS fins and the true
inverter 4 NMOS and 8 PMOS fins. The pass gate and the inverter do not track exactly over the
corners, and the pair on the pins pulls the crossings together where they drift.

The dutydet cannot see a delay between CK and CKB, so ckgen must hold the crossing skew under
0.5 ps at every corner.

benches/unit/ckgen_tb.sp drives ckgen from a 6 GHz, 50 % strobe through 100 ohm and a copy of the
dsk output stages (2/3 and 3/4 fins). Each of CK and CKB carries the loads it has in the slice, as
equivalent gates: the sampler clock pin (its 12-fin tail and four 2-fin reset devices, as one
inverter), the demux clock buffer (2/2 fins) with the 14/14 fins of gates it drives, the dutydet
filter (10 kohm, 200 fF, 100 kohm, 20 fF) and 0.15 fF of wire. The skews are taken at vdd/2 on the
sixth period and agree with the fifth within 0.01 ps.

.. list-table:: Crossing skew, ``tools/spice-run CORNER benches/unit/ckgen_tb.sp``, schematic
   :header-rows: 1

   * - Corner
     - CK rise to CKB fall (ps)
     - CK fall to CKB rise (ps)
     - Strobe to CK delay (ps)
     - Supply current (uA)
   * - tt
     - 0.15
     - 0.06
     - 18.6
     - 142
   * - ss
     - 0.13
     - −0.07
     - 24.6
     - 131
   * - ff
     - 0.14
     - 0.08
     - 14.7
     - 165

A positive skew means that CKB crosses after CK. With every wire load doubled
(``tools/spice-run CORNER benches/unit/ckgen_tb.sp RUNDIR 2``) the skews are 0.15 and 0.03 ps at
tt, 0.10 and −0.13 ps at ss and 0.15 and 0.07 ps at ff. No mismatch run of ckgen is in the project
yet.

Design failures
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - CK rise to CKB fall skew of −1.15 ps at tt and −1.59 ps at ss (first cut)
     - the pass gate had the same fins as the inverter, so its NMOS passed the falling edge faster
       than the inverter's PMOS pulled up, and a 1-fin cross-coupled pair could not close the gap
     - pass gate NMOS and PMOS sized separately against the inverter's PMOS and NMOS, and a 4-fin
       cross-coupled pair on the pins
   * - Unit bench stopped on "timestep too small" at node ina at tt (first cut)
     - the deck ran at a 2 ps maximum step
     - the bench runs at a 0.5 ps maximum step
