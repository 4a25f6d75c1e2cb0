sampler, StrongARM with SR latch and offset trim
===============================================

Design
------

sampler is a StrongARM comparator followed by an SR latch. It evaluates while clk is high and
resets while clk is low. The decision is taken on the rising edge of clk, and q holds it through
the reset phase until the next rising edge. The even sampler gets CK and the odd one CKB at its
own clk pin.

While clk is low, four PMOS devices pull the integrating nodes (dip, din) and the latch outputs
(outp, outn) to vdd. When clk rises, the 12-fin tail pulls the input pair's sources down and the
integrating nodes discharge at a rate set by inp and inn. The cross-coupled latch then takes the
difference to full swing. Two 2-fin inverters buffer the latch outputs into setp and setn, and a
cross-coupled NOR latch holds q. The inverters give both latch outputs the same load whatever q
holds. q rises when inp was above inn at the decision.

The offset trim uses six trim pairs that share the input pair's tail and drains. Bit k has
2\ :sup:`k` fins on each side, and its two gates are switched between two references, vh and vl,
which straddle the input common mode. A bit at 1 puts vh on the inn side, so a higher code needs
a higher inp − inn to flip q. The trip point therefore rises with the code, and code 32 is the
middle. Every code places exactly 63 fins on vh and 63 on vl, so the source node and the rails see
the same load at every code and the bit weights follow the fin counts.

The references are taken from the input itself. Two 25 kΩ resistors sense the input common mode
(cm), and a current from vdd through 300 kΩ and to vss through 450 kΩ flows through two 12 kΩ
resistors above and below cm. This sets vh − vl to about 29 mV at tt. Because the trim devices sit
at the same gate voltage as the input devices, each trim fin has nearly the gm of an input fin.
The trim step is then close to 2·(vh − vl)/16 and tracks process and temperature. The 2:3 ratio of
the outer legs draws no net current from cm at 0.42 V.

Ports
-----

========= ========= ==============================================================
Port      Direction Function
========= ========= ==============================================================
inp, inn  in        differential input from rxamp, common mode 0.35 V to 0.50 V
clk       in        full-swing strobe, evaluates while high
q         out       full-swing decision, high when inp was above inn
t0 to t5  in        trim code, t5 the MSB, full-swing DC levels
vdd, vss  supply
========= ========= ==============================================================

Sizes
-----

================================ ========== ===================================================
Devices                          Fins       Reason
================================ ========== ===================================================
input pair                       16 a side  offset near 5 mV sigma from the pair, small trim share
tail                             12         a 3 mV decision within 30 ps at ss
latch NMOS, latch PMOS           4          regeneration within the clock high time
reset PMOS                       2          full reset of all four nodes in the low phase
trim pairs, bit k                2^k a side binary weights at one gate difference
trim switches, bit k             2^k        same kickback on every unit fin
hold capacitors, bit k           2^k fF     keep the trim gates still against clock kickback
output inverters                 2/2        equal load on both latch outputs
NOR latch                        3 P, 2 N   drives the demux input and its wire
================================ ========== ===================================================

Using the sampler
-----------------

The clk pin carries the gates of the 12-fin tail and four 2-fin reset PMOS devices. Each input
carries one 16-fin NMOS gate and a 25 kΩ resistor to cm, so the two samplers together load rxamp
with 25 kΩ differentially. q swings from vss to vdd and settles within the times listed below, well
before the falling clk edge at which the demux takes it.

After a change of the trim code, allow 5 ns before you count decisions. Each bit change moves
hold charge from vh to vl, and the rails recover through the 12 kΩ legs.

Results
-------

The figures come from ``benches/unit/sampler_tb.sp`` run with ``tools/spice-run`` at each corner,
with the input common mode at 0.42 V. The deck first drives the input with ±30 mV and then ±3 mV,
alternating at 6 Gb/s with code 32, and then finds the trip point of every code with a tracking
loop. Each code is held for 5 ns and read from the last eight decisions.

============================================ ========= ========= =========
Figure                                       tt        ss        ff
============================================ ========= ========= =========
wrong decisions, ±30 mV and ±3 mV            0         0         0
clk to q, ±30 mV (ps)                        29.3      41.1      22.2
clk to decision, ±3 mV (ps)                  22.1      30.7      16.5
sampler power, ±30 mV at 6 GHz (µW)          20.7      18.8      24.0
trip point at code 0 (mV)                    −94.7     −83.5     −108.7
trip point at code 32 (mV)                   1.06      0.90      1.07
trip point at code 63 (mV)                   94.0      83.2      107.0
largest step, 5 ns a code (mV)               4.87      5.82      3.79
smallest step, 5 ns a code (mV)              1.07      −0.55     2.90
steps that do not rise, 5 ns a code          0         3         0
============================================ ========= ========= =========

The clk to decision figure is taken at setp or setn. The ±3 mV phase is centred on 0 V rather
than on the trip point of code 32, so the positive decisions have about 2 mV of overdrive.

Away from the codes where several low bits change at once, the steps lie between 2.5 and 3.3 mV
at tt. Runs that hold a single code from its own operating point (with 12.9 kΩ legs, about 7 %
more trim) gave 3.1 mV from code 15 to 16 and 3.2 mV from 31 to 32 at tt, close to the average
step. The large and negative steps in the table therefore come from the slow settling described
below, not from the bit weights.

The input-referred offset at code 32, with every device given a threshold offset of 15 mV over
the root of its fins, had a sigma of 12.9 mV over 16 seeds at tt. That run used the same devices
with the earlier reference resistors (1.2 MΩ, 1.8 MΩ and 50 kΩ taps). Together with 15 mV from
rxamp (5 mV times a gain of 3), 3.3 sigma comes to 62 mV, inside the ±83 mV trim range at ss.

The sampler draws about 30 µA from vdd at tt (20.7 µW), with about 0.9 µA of it in the reference
legs.

Known limits
------------

The trip point settles slowly after some code changes at tt and ss, though not at ff. Every bit
that changes moves its hold charge from vh to vl. When code 15 changes to 16 at tt, vh − vl falls
from 21.7 mV to about 1 mV and needs about 5 ns to come back within 1 mV, and the tracking loop
then needs more decisions to follow it. Where a change clears several low bits at once (codes 8,
16, 48 and 56), the trip point read 4 to 5 ns after the change is 1.5 to 3 mV short of its settled
value, and the sweep shows steps up to 5.8 mV and three that fall. You should wait at least 10 ns
after a code change before you count decisions, and you should not take the trim step or
monotonicity from this sweep. Note also that vh − vl settles at 21.7 mV in operation against
29 mV at DC, because the clock kickback on the trim gates is not symmetric.

The trim step depends on the input common mode. With the earlier reference resistors the step
near code 32 at tt was 4.0 mV at 0.35 V, 3.6 mV at 0.42 V and 2.9 mV at 0.50 V. The step also rises
with vdd, because vh − vl is set by a current from vdd. At ff every step is between 2.9 and 3.8 mV,
so the trim is monotonic there but coarser than 3 mV. The reference current was kept high enough
for ±80 mV at ss, and the step at ff was left above 3 mV.

Each input carries a 16-fin gate, twice the 8-fin load assumed in the rxamp deck.

Design failures met
-------------------

A NAND SR latch connected directly to outp and outn gave about 8 mV of decision memory. The NAND
input capacitance depends on the state of q, so the latch outputs were loaded unequally after
each decision. The inverters in front of a NOR latch removed it.

The first trim gates were driven through 1-fin switches with no hold capacitance. Clock kickback
moved them between 0.26 V and 0.82 V within every cycle, so the trim was meaningless. Hold
capacitors were added at every gate.

With hold capacitors scaled to the bit but switches of one size, the MSB gates sagged more than
the LSB gates. The step from code 31 to code 32 was about 2.5 times the average. Scaling the
switches with the bit's fins made the step from 31 to 32 equal to its neighbours.

A separate tail for the trim pairs, with references divided from vdd, gave a trim range of −23 %
to +14 % about its tt value over the corners. Moving the trim pairs onto the input pair's tail
and centring the references on the input common mode reduced this to about ±10 %.

The first reference ladder used equal outer resistors. At an input common mode of 0.50 V it drew
1.2 µA from cm and pulled cm 29 mV below the inputs, which weakened the trim. The 2:3 ratio and
higher values fixed it.

A 100 fF capacitor on each rail held vh − vl against kickback but made the rails recover in
several ns after a code change. The trip points read 5 ns after a change were up to 4 mV off near
codes 8, 16, 48 and 56, where many fins change at once. The rail capacitors were removed, and the
hold capacitors alone now load the rails.

In the testbench, floor() on a code that was exactly an integer made the operating point fail.
The code node carries the code plus one half.
