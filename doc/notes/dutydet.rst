dutydet
=======

dutydet reads the duty of the strobe at the sampler clock pins. CK and CKB each pass a two-pole RC
filter (10 kohm with 200 fF, then 100 kohm with 20 fF, about 2 ns a pole at tt; the second resistor
is ten times the first so that it barely loads the first pole). A pair of transmission-gate swaps,
driven by chop, feeds the filtered levels to a StrongARM comparator that decides on the rising edge
of clk, and a NAND latch holds the decision through precharge.

Every local net carries 0.15 fF times cspread and wires to vss, the four filter nodes included.

With chop low, up is set when CKB averages above CK, which means that CK's duty is below 50 % and
the dcc code must rise. With chop high the inputs are swapped, and the logic inverts the decision of
that phase. Alternating the phases cancels the comparator's offset (architecture, Duty).

.. list-table:: 6 GHz strobe from kit inverters, decision after 20 ns (benches/unit/dutydet_tb.sp, tt, schematic)
   :header-rows: 1

   * - CK duty (%)
     - Filtered CK (V)
     - Filtered CKB (V)
     - up
   * - 49
     - 0.343
     - 0.360
     - 1
   * - 51
     - 0.358
     - 0.345
     - 0

The strobe bench measures the detector's threshold with the comparator nominal and at plus and
minus 3 sigma offset at every corner.
