rxdqs
=====

rxdqs compares DQS_t with DQS_c and gives a full-swing strobe for the gate. An NMOS pair for the
short mode's mid-rail common mode and a PMOS pair for the long mode's 0.19 V common mode share one
pair of loads. Each load is 4.6 kohm to vdd and 4 kohm to vss, a Thevenin load that holds the
common mode near the slicers' trip point in both modes. Two slicer inverters, one on each side,
are cross-coupled by 2-fin inverters, so the two edges stay complementary and a common-mode
offset at the load does not turn into duty error. A two-inverter buffer drives the gate. A second
gain stage was tried first and dropped, because its tail lost headroom at the first stage's
0.38 V output and its gain fell below one, which left a 7 % duty error.

.. list-table:: 6 GHz, 50 % input through 25 ohm and 200 fF (benches/unit/rxdqs_tb.sp, schematic)
   :header-rows: 1

   * - Corner and levels
     - Output duty (%)
     - Delay (ps)
   * - tt, 0 to 0.39 V
     - 49.1
     - 35
   * - ss, 0 to 0.39 V
     - 49.3
     - 41
   * - ff, 0 to 0.39 V
     - 49.4
     - 33
   * - tt, 0 to vdd
     - 50.1
     - 28

The supply current at tt is 316 uA (0.22 mW). The bandwidth of the input stage was not measured
on its own.
