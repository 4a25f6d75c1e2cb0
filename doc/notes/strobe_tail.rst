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

ckgen makes CK and CKB for the sampler clock pins. The true side is two inverters; the complement
side replaces the first inverter with an always-on transmission gate of the same size, so both
sides have the same number of stages. A weak cross-coupled pair between the two halves pulls the
crossings together.

.. list-table:: Crossing skew (benches/unit/ckgen_tb.sp, schematic)
   :header-rows: 1

   * - Corner
     - CK rise to CKB fall (ps)
     - CK fall to CKB rise (ps)
   * - tt
     - -1.15
     - 0.57
   * - ss
     - -1.59
     - 0.48

At ff the deck stopped on "timestep too small" at a 1 ps maximum step and ran at 2 ps, giving
-1.08 ps for the first skew.
