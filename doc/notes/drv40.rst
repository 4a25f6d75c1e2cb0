drv40, pad, term and bias
=========================

These four blocks sit at the ends of every line and feed the rest of the slice.

drv40
-----

drv40 is the DRAM's push-pull driver, used on the bench side for DQ and for both strobe lines. A
NAND of data and output enable drives the pull-up and a NOR of data and disable drives the
pull-down, each through two tapered inverters, so oe low puts the pad at high impedance between
bursts. Each leg is a wide device in series with 10 ohm. The output device carries about 30 ohm at
mid-swing (tt), so the leg is close to 40 ohm. The oe port is an addition to the port list of the
plan, because a burst must end in high impedance. Every bench runs the drivers' supply vddq at the
corner's vdd.

.. list-table:: Output resistance at 0.35 V (benches/unit/drv40_tb.sp, schematic)
   :header-rows: 1

   * - Corner
     - Pull-up (ohm)
     - Pull-down (ohm)
   * - tt
     - 40.7
     - 40.6
   * - ss
     - 60.0
     - 55.6
   * - ff
     - 28.6
     - 30.1

Into the long channel with the termination on, the far pad swings from 0 to 0.381 V at tt (the lane
bench's DC run).

pad and term
------------

pad is 200 fF (times cspread) with a grounded-gate NMOS and a gate-to-vdd PMOS as clamps to the
rails. term is 38 ohm (times rspread) in series with a 560-fin NMOS switch. The first cut used a
192-fin switch and measured 77 ohm at tt, because the switch carries about 6.6 kohm a fin at these
levels. The switch was widened to bring the leg to the values below (benches/unit/term_tb.sp, pad at
0.4 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
   * - Termination leg (ohm)
     - 48.1
     - 60.1
     - 37.9

bias
----

bias takes the slice's reference current iref into a 4-fin diode, so every NMOS mirror on nbias
carries a quarter of iref a fin (about 5 uA at rspread 1), and makes pbias from a matched sink into
a 4-fin PMOS diode. Both rails
are filtered by 2 kohm and 200 fF. At tt nbias sits at 0.337 V.

The rails carry the gates of every block's mirrors (about 150 fins from dly alone). From a cold
start, iref takes several nanoseconds to charge them, and the slice's operating point does not
converge from ngspice's own guess. The lane bench therefore reads the rails from a DC run of bias
alone and passes them to ngspice as a nodeset.
