Device tables
=============

The device tables give the per-fin behaviour of ``nmos_lvt`` and ``pmos_lvt`` at l = 20 nm at the
three corners (tt, ss, ff), together with the fanout-of-four (FO4) delay of two inverter sizes. You
size a block from them: pick a gm/ID or an overdrive, read the current density, and divide the
branch current by it to get the fin count.

The tables are generated, never edited. You rebuild them with::

    bash tools/tables/run.sh

The script builds ``build/bin/tisdq-tables`` if needed, runs ``tools/tables/devices.sp`` and
``tools/tables/fo4.sp`` at each corner through ``tools/spice-run`` (one ngspice process at a time,
run folders under ``build/tables/<corner>/``), and then writes ``tables/devices_tt.csv``,
``devices_ss.csv``, ``devices_ff.csv`` and ``tables/summary.md``. A whole run takes about 3 CPU
seconds once the reducer is built. It prints one ``tables:`` line a run and stops with a non-zero exit code when a
simulation or the reduction fails.

Device sweeps
-------------

``devices.sp`` holds four one-fin devices. For each type, one device has its drain at vdd/2 and
the other at 50 mV, and VGS is swept from 0 to vdd in 1 mV steps. The PMOS devices have source and
bulk on vdd, and the swept source sets VSG. The deck saves the operating-point values ``ids``,
``gm`` and ``cgg`` of the BSIM-CMG model. Note that ``cgg`` contains the extrinsic gate fringe
capacitance (``cgsext`` and ``cgdext``) as well as the intrinsic part, so fT is the device's own
figure with its fringe but without any wire. The values scale exactly with nfin (1, 4 and 16 fins
give the same per-fin current, gm and Cgg), so one fin stands for any size.

``tisdq-tables`` reduces the sweeps as follows:

- The threshold Vt is the VGS at which the drain current is 100 nA a fin, interpolated in log
  current. It is given at VDS = vdd/2 and at VDS = 50 mV.
- gm/ID at a given current density is interpolated in log current on the vdd/2 sweep.
- fT is gm/(2π·Cgg) and its peak is taken over the whole sweep.
- The on-resistance is 50 mV over the drain current of the 50 mV device.
- The CSV rows are taken on a 25 mV grid of VGS from 0, plus one row at vdd when vdd is off the
  grid.

The reducer checks that each sweep ends at the vdd written in the run's ``header.spice``, so a
sweep that ngspice cut short is refused.

FO4 chains
----------

``fo4.sp`` holds two chains of five inverters, each stage four times the size of the one before.
Chain ``a`` starts from one NMOS and one PMOS fin, chain ``b`` from two NMOS and three PMOS fins. A
15 ps pulse drives stage 1, which shapes the edge that stage 2 sees. The delays of stages 2 and 3
are measured at vdd/2, each from its input to its output, and averaged. Stages 4 and 5 only load
stage 3, so that it drives a stage that itself switches under load. The reducer requires exactly
one rising and one falling edge at each measured node and that the chain ran on the corner's vdd.
The run uses a maximum step of 1 ps. At tt the delays move by less than 0.05 ps when the step is
cut to 0.25 ps.

The FO4 figures contain no wire load. Every internal net of a block carries 0.15 fF, which is more
than the gate capacitance of two fins at VGS = vdd, so a small gate in a block is slower than the
table says.

Reading the tables
------------------

Every value is per fin. For PMOS the voltages and currents are magnitudes, so ``vgs_v`` is VSG.
The first line of each file names the script that made it and the corner.

.. list-table:: Columns of ``tables/devices_<corner>.csv``
   :header-rows: 1
   :widths: 18 82

   * - Column
     - Meaning
   * - device
     - ``nmos_lvt`` or ``pmos_lvt``
   * - vgs_v
     - gate-source voltage, V
   * - vov_v
     - VGS minus the threshold at VDS = vdd/2, V
   * - id_ua
     - drain current at VDS = vdd/2, µA
   * - gm_us
     - transconductance at VDS = vdd/2, µS
   * - gm_id_per_v
     - gm/ID at VDS = vdd/2, 1/V
   * - cgg_af
     - total gate capacitance at VDS = vdd/2, aF
   * - ft_ghz
     - gm/(2π·Cgg) at VDS = vdd/2, GHz
   * - ron_kohm
     - 50 mV over the drain current at VDS = 50 mV, kΩ

``tables/summary.md`` has one row for each corner and device (both thresholds, the current at
VGS = vdd, the on-resistance at VGS = vdd, gm/ID at 100 nA and at 5 µA a fin, the peak fT and the
VGS where it occurs) and a second table with the FO4 output fall, rise and mean delay for each
corner and inverter size.

Note that the slow corner has the lowest threshold, because it runs at 125 °C, and the fast corner
the highest, because it runs at −40 °C. The slow corner still has the least current and fT, because
mobility and supply dominate above threshold. The supply moves with the threshold, so vdd − Vt
changes little between corners and a stack of devices must be checked for headroom at every
corner, not only at ss. The shared bias rails run their mirrors at 5 µA a fin, in moderate
inversion, which is why gm/ID at 5 µA a fin is listed.
