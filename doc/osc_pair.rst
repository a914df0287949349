Oscillator pair
===============

``osc_pair`` is the block that you place beside your logic. It holds the CCO
(``cco``), the ring clock (``ring_clock``), a buffer on EN that drives both
oscillators, and full-swing buffers on the two outputs. A counter counts
CCO_OUT edges for a fixed number of CLK_OUT periods, and the readout guide
describes the one written for it in ``rtl/readout.v``. The block is meant to be
powered for a short read only, and with EN low it draws only leakage.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.2 V (the rows hold from 1.1 to 1.3 V where this guide says so)
   * - VSS
     - supply
     - ground and substrate
   * - EN
     - input
     - high runs both oscillators, low powers the block down
   * - IIN
     - analog
     - input current drawn out of the block by the sensing device, 200 nA
       to 5 uA, at most 5 pF of capacitance (see the CCO guide)
   * - CCO_OUT
     - output
     - CCO square wave, full swing
   * - CLK_OUT
     - output
     - ring clock, full swing, high while EN is low

The output buffers are sized for a load of 50 fF each, which is what the
benches place on them.

Circuit
-------

EN enters through two standard inverters (ENB, then ENI), so the CCO and the
ring see one enable with a sharp edge, and a fault on the internal enable
cannot short the EN port. CCO_OUT is the CCO's own buffered output through two
more inverters.

The ring node CK has slow edges, 1 to 3 us from 10 to 90% in the second
reviewer's schematic pair runs,
because each stage is starved to about a microampere and loaded by a MIM. CLK_OUT is therefore driven through a
Schmitt stage of six devices of W/L 0.42/1 and an inverter. The long devices
keep the stage's crowbar current small while the slow edges cross it, and the
hysteresis keeps one edge of CK from giving two edges on CLK_OUT. The two
stacked PMOS are lvt devices. With standard ones, the lower trip point fell
to 70 mV at sf, -40 C and 1.1 V, because the stack then needed almost the
full supply across it. With lvt devices the trip points lie between 0.41 and
0.94 V in runs of the stage alone at the five process corners, -40, 27 and
125 C and 1.1, 1.2 and 1.3 V, on 20 us and 1 us ramps (90 runs).

Power-down
~~~~~~~~~~

With EN low the CCO's PMOS cuts open its input branch, the clamp (W/L 2/1)
holds IIN a few millivolts below VSS while the sensing device still draws its
current (3.4 mV at 1 uA and 17 mV at 5 uA at tt and 27 C, in the schematic
run that ``tests/pair.test`` keeps as its supply case),
the latch is forced with Q low and QB high, and both timing capacitors are
held discharged. The ring's NAND holds its output high, every ring node
settles at a rail, and CLK_OUT is high.

The sizer finds the level of every node with EN low by a switch-level pass
over the whole netlist and sums the off-state leakage of each device that is
off between two levels, from the device table at a drain voltage of 1.2 V. It
writes the sum and the largest contributors into ``views/pair_sizes.txt``.
For the default spec it gives 22.7 nA at tt and 27 C, against 27.4 nA from an
operating point of the schematic (``tests/leakage.test``). The sum is a lower
bound, because the pass takes a gate on a node that only leakage holds at
0 V. XTB is such a device. Its gate is lifted to 0.22 V by leakage into the
diode of the target branch, and it draws 4.8 nA where the sum counts 7.6 pA. Most of the rest flows through the lvt
PMOS of the latch (7.7 nA each for XLA1 and XLA2) and of the gain stages
(3.3 nA each for XJ1P and XJ2P), which the specification requires to be lvt.
The 10 nA design target of the plan is therefore not met, and the 100 nA row
is.

Leakage grows quickly with temperature and at the fast corners, so quote the
power-down current at tt and 27 C only. Operating points of the schematic,
run by the second reviewer of the top cell, read 1.46 uA at tt and 125 C and
8.71 uA at fs and 125 C, where the sizer's sum gives 1.21 and 8.47 uA.

Enable timing
~~~~~~~~~~~~~

When EN rises the ring starts from its DC state and the CCO's first period is
short, so the window controller must blank the first clock period. When EN
falls, the ring's forced state ripples round the ring at ring speed, and
CLK_OUT can give one more rising edge up to a clock period later. Hold EN low
for at least one clock period of the slowest corner (about 30 us at ss,
-40 C and 1.1 V) before you raise it again, or the first period after the
restart is shortened.

Benches
-------

Both benches drive EN from a source that rises 1 us into the run, sink the
input with an ideal current source that can pull IIN below VSS, and load
each output with 50 fF.

.. list-table::
   :header-rows: 1
   :widths: 12 40 40

   * - Bench
     - Runs
     - Prints
   * - supply
     - operating points with EN low and the sink on at 1 uA and at 5 uA,
       then a transient at 1 uA to the second rising edge of CLK_OUT after
       EN rises
     - ``power_down_na`` and ``power_down_iin_v`` from the operating point,
       ``power_down_iin_v`` again from a second one at 5 uA, and
       ``active_ua``, the charge drawn from VDD between the first and
       second rising edge of CLK_OUT over their distance in time
   * - pair
     - a transient at 200 nA
     - ``cco_over_clock``, four CCO periods after two settling ones over the
       first whole clock period, both from the same run

Each figure is worked out by a post step (``bench/supply_post.tcl`` and
``bench/pair_post.tcl``) that refuses a run whose output did not swing
through 10% and 90% of the supply inside the measured window, a supply
window in which CCO_OUT did not rise, and a block that returns current to
VDD. The supply bench's stop time covers the slowest clock at 1.2 V only, so
a run at 1.1 V at the slow corners needs a longer stop. The pair bench's stop
time covers the whole supply range.

Both benches measure the first whole clock period after EN rises, because a
settling clock period would lengthen every run by half. On the extracted
pair that period was 2.3% shorter than the next at tt and 27 C, 2.7% longer
at ss and -40 C, and 1.5% shorter at ss, -40 C and 1.1 V, and it moved
``active_ua`` by 0.15 uA at most and ``cco_over_clock`` by 0.065 at most
(``signoff sim`` at those points and at fs and 125 C and ff and -40 C,
24 Dec 2026). At ss, -40 C and 1.1 V, the slowest clock, the pair run ends
0.33 clock periods after its last measured edge, and at ss and -40 C, the
slowest clock at 1.2 V, the supply run ends 0.28 periods after its own.

``tests/pair.test`` checks the figures on synthetic output just past each
limit and on a real run, and compares the active current at tt and 27 C on
the schematic with a hand sum of its branches: the input branch, the replica
and target halves, the two followers and the mirror copy carry 4 uA at 1 uA
input, the ring charges its five loads once a period (0.37 uA by hand against
0.40 uA), and the CCO's logic and threshold stages add about 2.4 uA.

Layout
------

The ring is the bottom row. Above it, one row holds a substrate tap, the EN
buffer, the CCO, the CCO output buffer, the Schmitt stage and its inverter,
and an n-well tap. Both rows face one shared channel of ten tracks, and the
top cell's VDD and VSS spines and its port labels lie at the sides. The EN
buffer sits left of the CCO, because the enable inputs of both oscillators
are on their left sides. The cell is 158.21 x 85.87 um (13585.5 um2). The pins are metal 3 squares
in label columns at the sides: EN and IIN on the left, and VDD, VSS, CCO_OUT
and CLK_OUT on the right. IIN and CLK_OUT touch the outline, and the others
lie up to 2.7 um inside it.

Magic writes the LEF with ``lef write -hide``, so each layer inside the cell
is one obstruction. EN is an input, CCO_OUT and CLK_OUT are outputs, and IIN,
VDD and VSS are inout. ``make layout`` writes it into ``build/lef/``, and the
committed copy in ``lef/`` must equal it.

Figures
-------

The figures below are from ``signoff run`` in the ``.ci/run`` of 23 Dec 2026
on 2 cores (commit "Keep the real bench outputs of the pair tests as text
cases"), on the extracted netlists at 1.2 V. That commit had the clamp at
W/L 1/1 and judged V(IIN) at 1 uA only.

.. list-table::
   :header-rows: 1
   :widths: 24 22 30 16

   * - Row
     - Worst figure
     - Corner and temperature
     - Limit
   * - active_current
     - 17.67 uA
     - fs, 125 C (5.85 uA least)
     - 20 uA
   * - power_down_current
     - 27.70 nA
     - tt, 27 C
     - 100 nA
   * - clock_below_cco
     - 1.426
     - ff, -40 C (2.80 greatest)
     - at least 1
   * - iin_power_down
     - -10.7 mV
     - ss, 125 C
     - within 50 mV
   * - area
     - 13585.5 um2
     -
     - 15000 um2

Crossings
---------

The pair and clock benches were run outside CI on the extracted netlists at
1.1 and 1.3 V at every corner and temperature, and at 1.1, 1.2 and 1.3 V with
ff transistors and high passives (ff_crossed), 45 points each. The supply
bench was run at the fast and hot crossings. The commands were
``signoff sim`` with ``--corner``, ``--at vdd=1.1,1.3`` and ``--at
temp=-40,27,125`` on a scratch configuration that adds the ff_crossed corner.

.. list-table::
   :header-rows: 1
   :widths: 20 24 40

   * - Row
     - Worst crossing
     - Point
   * - clock_below_cco
     - 1.054
     - ff_crossed, 1.3 V, -40 C (1.059 at ff, 1.3 V, -40 C)
   * - active_current
     - 19.59 uA
     - fs, 1.3 V, 125 C
   * - iin_power_down
     - -7.4 mV
     - ff and ff_crossed, 1.3 V, 125 C
   * - clock_window
     - 33.95 and 37.58 kHz, 160.13 kHz
     - ss and sf at 1.1 V, -40 C, and ff at 1.3 V, -40 C

The clock misses its window at three of the 45 points, because the starving
devices' gates sit at the rails and the clock follows the supply. They are on
the pending list until a starving bias that does not follow the supply
exists. The active current stays under 20 uA at 1.3 V, but only by 2% at fs
and 125 C, where the lvt PMOS of the CCO's latch and gain stages leak about
9 uA. The supply bench's run ends before its window at 1.1 V at ss and sf,
-40 C (see Benches).
