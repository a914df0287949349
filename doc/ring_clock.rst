Ring clock
==========

The ring clock sets the counting window of the monitor. It is a ring of five
current-starved stages, each loaded by a MIM capacitor, so its frequency is set
by a well-controlled capacitor and by the current of long starving devices
rather than by gate delays. The first stage is a NAND with EN, so the ring
runs while EN is high and stops with EN low. The cell is ``ring_clock``, and
the sizer writes its netlist, its bench and its layout script.

Operation
---------

Each stage is an inverter between two starving devices. The starving PMOS
(``pfet_01v8_lvt``, gate at VSS) sits between VDD and the stage's PMOS switch,
and the starving NMOS (``nfet_01v8_lvt``, gate at VDD) sits between the NMOS
switch and VSS. Both are 20 um long, and all ten take their width from one
value of the sizer (0.42 um). The switches are ``pfet_01v8_lvt`` and
``nfet_01v8_lvt`` devices of W/L 0.84/1. Each stage output carries a
``cap_mim_m3_1`` load to VSS (18 x 18 um for the default spec).

The starving NMOS carries about four times the current of the starving PMOS
(1.21 uA against 0.30 uA at tt and 27 C), so the rising edges set most of the
period. A falling edge cannot run ahead of its input either. Its NMOS switch
works as a follower on the starving device's drain, so the pull-down current
grows with the slowly rising input before it reaches the starving current.
The sizer's equation counts both parts (see Sizing).

The first stage is a NAND2. Its NMOS switch is stacked on an lvt NMOS of the
same size with its gate on EN, and a standard ``pfet_01v8`` of W/L 1/0.5 from
the starved node to the output pulls the output high while EN is low. With EN
low the stage outputs settle at alternate rails, CLK is high, and no stage
draws static current. When EN rises, the first stage starts to fall and the
ring runs from its DC state.

Leakage of the off devices
~~~~~~~~~~~~~~~~~~~~~~~~~~

While a stage pulls its output down, its PMOS switch is off with the full
supply across it and leaks against the starved pull-down current. In the
first stage the EN pull-up does as well. An earlier survey ring with an lvt
EN PMOS of W/L 0.84/0.35 stopped at fs and 125 C with the NAND output at
0.78 V, because that PMOS leaks 0.65 uA there, about as much as the starved
pull-down. The sizer therefore checks every off device against the starving
current it fights at every corner and temperature, using ``ioff_1v2`` and
``id_on_1v2`` of the device table, and refuses a ring where any leaks more
than 10% of it. The worst case of the default ring is the lvt PMOS switch at
fs and 125 C (4.9%). The EN pull-up is a standard PMOS for this reason, and
every lvt device of the ring is at least 1 um long.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 12 60

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.2 V (1.1 to 1.3 V)
   * - VSS
     - supply
     - ground and substrate
   * - EN
     - input
     - high runs the ring, low stops it with CLK high
   * - CLK
     - output
     - output of the last stage, a rail-to-rail wave with edges of about
       1 us, 40 to 160 kHz

CLK is the last stage's own node, so it must only drive a small gate load
that the top cell's output buffer presents. The slow edges make a plain
inverter on CLK draw crowbar current for about a microsecond on each edge.

Sizing
------

The sizer (``lib/riot/ring.tcl``) works from the ring equation

.. math::

   f_{clk} = \frac{1}{N (t_{pHL} + t_{pLH})}

with N = 5. Each edge moves the stage output by half the supply, so it must
move the charge Q = C_L VDD / 2. The pulling current first grows with the
input ramp at the starving device's full-drive conductance g times the input
slope s, and then holds at the starving current I:

.. math::

   t_p = \frac{Q}{I} + \frac{I}{2 g s} \quad \text{for } Q \ge \frac{I^2}{2 g s},
   \qquad t_p = \sqrt{\frac{2 Q}{g s}} \quad \text{otherwise}

The input slope of a stage is the other polarity's starving current over
C_L. The first term is the textbook tp = C_L dV / I with dV = VDD / 2. The
second is the follower lag of the switch, which adds 2 to 20% to the slow
rising edge. The falling edge never reaches the starving current before the
output has crossed half the supply at 11 of the 15 corner and temperature
points, and there the square-root form applies.

I and g come from the device table. The starving geometries (``starve_n_w0p42_l20``
and ``starve_p_w0p42_l20``) carry ``id_on``, the current at full gate drive
with 1.2 V across the device, and ``g_on``, the current over the drain voltage
at 0.1 V across it, each at a gate drive of 1.1, 1.2 and 1.3 V. The sizer
reads the figures at the run's supply (interpolating between those three)
and takes Q at that supply, so the predictions over 1.1 to 1.3 V use measured
currents rather than a square law. A square law from the table's ``kp`` and
``vth`` gives the NMOS current within 7% but puts the PMOS current 4 to 37%
low, most at the fast PMOS corners and at 125 C.

C_L is the MIM capacitance at the corner's passive corner, plus 10 fF of gates
and drains and 100 fF of wiring. The wiring figure comes from the first
extracted ring (19 um loads), where each stage output had about 50 fF to the
rails and 20 to 30 fF to each neighbouring stage output, which switches the
opposite way. That extraction ran 12 to 15% slower than the schematic.

The sizer steps the load's side in 0.5 um steps from 8 to 40 um and keeps the
side that puts the geometric centre of the slowest and fastest prediction
over the spec's corners and temperatures closest to the geometric centre of
the window (80 kHz). It refuses a spec whose window is narrower than the
predicted spread, and a stage count that is even or over 7.

``views/ring_sizes.txt`` lists the sizes, the leakage check and the predicted
edges and frequency at every supply, corner and temperature.
``views/ring_predict.tcl`` holds the predictions that the bench reads, for
every process corner with each passive corner.

Layout
------

The layout script (``views/ring_clock_layout.tcl``) reads
``views/ring_clock.spice`` and places two rows in stage order, the NMOS
devices with a substrate tap below and the PMOS devices with an n-well tap
above. The five loads lie side by side on metal 3 and 4 over both rows, and
the two routing channels run below and above them. ``make layout`` draws
``build/gds/ring_clock.gds`` after the CCO. The cell is 3703 um2 (``make
layout`` on 23 Dec 2026, with the layout library split by step).

Note that the starving width is a value of the sizer and not of the layout
script. The script takes every size from the netlist, so a width changed in
the script alone makes the extracted layout differ from the schematic. On a
copy with the ten starving devices drawn 0.84 um wide by the script alone,
``signoff extract`` stopped with "the layout does not match the schematic",
which is an error and not a failed row.

Bench
-----

The clock bench (``views/clock.sp``) holds EN low from a DC operating point
and raises it at 1 us. It skips the first two periods of CLK after EN rises
and measures the next five on the rising edges at half the supply. It also
takes the times at which the last measured period passes 90% and 10% of the
supply. The levels are taken from the run's own supply, so the same deck
serves the runs at 1.1 and 1.3 V. The run lasts 1 us plus 9 periods at the
slowest prediction over every supply, corner and passive corner, with a step
of a 400th of that period. At ss, 1.1 V and -40 C, where the clock runs at
33.95 kHz, the last measured edge came at 235.5 us of the 273.3 us run
(``signoff sim`` of the extracted ring, 24 Dec 2026).

The post step (``bench/clock_post.tcl``) prints

* ``freq_khz``, five periods over the time between the first and last
  measured edge, and
* ``prediction_error_pct``, the deviation of the sizer's prediction at the
  run's supply, corner, passive corner and temperature from that frequency.

A ring that does not start, or that stops or wobbles around mid-supply, fails
a measure in ngspice or has its swing times outside the measured window, and
the run fails without a frequency.

.. list-table::
   :header-rows: 1
   :widths: 20 20 40

   * - Row
     - Limit
     - Corners
   * - clock_window
     - 40 to 160 kHz
     - every corner, ss_crossed included, at -40, 27 and 125 C
   * - clock_prediction
     - at most 10%
     - tt, 27 C

The planted fault ``starving_width`` (``tests/faults/starving_width.patch``)
doubles the starving width in the sizer, and its build step writes the views
and draws the layout again. Doubling every starving current and conductance
doubles the frequency by hand, so the fast corner (ff, -40 C) moves from
124.7 kHz to about 249 kHz and the clock_window row must fail.

Measured figures
----------------

The figures below come from ``signoff sim -j 2 signoff/osc_pair.toml clock``
at each corner on the netlist that Magic extracted from the 3703 um2 layout,
and from the same command with ``--schematic``, both with the views of the
default spec (18 um loads) on 23 Dec 2026. The error is the sizer's
prediction against the run.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 16 16 16

   * - Corner
     - Temperature
     - Schematic kHz
     - Schematic error %
     - Extracted kHz
     - Extracted error %
   * - tt
     - -40 C
     - 89.8
     - 9.3
     - 81.2
     - 0.4
   * - tt
     - 27 C
     - 92.0
     - 12.8
     - 83.1
     - 3.5
   * - tt
     - 125 C
     - 93.5
     - 14.1
     - 84.5
     - 5.0
   * - ss
     - -40 C
     - 54.5
     - 6.2
     - 49.8
     - 2.7
   * - ss
     - 27 C
     - 59.3
     - 10.7
     - 54.2
     - 2.3
   * - ss
     - 125 C
     - 64.3
     - 13.3
     - 58.7
     - 5.1
   * - ff
     - -40 C
     - 139.8
     - 12.3
     - 124.7
     - 1.7
   * - ff
     - 27 C
     - 136.2
     - 14.8
     - 121.6
     - 4.5
   * - ff
     - 125 C
     - 131.6
     - 15.0
     - 117.4
     - 4.8
   * - sf
     - -40 C
     - 63.4
     - 14.4
     - 57.4
     - 5.4
   * - sf
     - 27 C
     - 72.1
     - 18.1
     - 65.2
     - 9.5
   * - sf
     - 125 C
     - 81.2
     - 20.0
     - 73.4
     - 11.5
   * - fs
     - -40 C
     - 110.9
     - 4.9
     - 100.2
     - 5.3
   * - fs
     - 27 C
     - 106.3
     - 7.7
     - 96.0
     - 2.2
   * - fs
     - 125 C
     - 101.1
     - 8.9
     - 91.3
     - 0.9
   * - ss_crossed
     - -40 C
     - 69.6
     - 9.6
     - 62.2
     - 1.3
   * - ss_crossed
     - 27 C
     - 75.8
     - 14.0
     - 67.6
     - 3.6
   * - ss_crossed
     - 125 C
     - 82.0
     - 16.3
     - 73.2
     - 6.3

On the extracted netlist the clock spans 49.8 kHz (ss, -40 C) to 124.7 kHz
(ff, -40 C), which leaves 24.6% above the 40 kHz limit and 28% below the
160 kHz limit. At fs and 125 C, where the survey ring stalled, it runs at
91.3 kHz. The clock_prediction row reads 3.5% at tt and 27 C.

The schematic runs about 9 to 12% faster than the extracted ring (54.5 to
139.8 kHz). Its prediction error at tt and 27 C is 12.8%, because the
prediction counts 100 fF of wiring on each stage output that the schematic
does not have. Only the extracted figure is judged.

The clock follows the supply, because the starving gates sit at the rails.
The table below comes from ``signoff sim -j 1 signoff/osc_pair.toml clock
--corner tt --at vdd=1.1,1.3 --at temp=-40,27,125`` on the extracted netlist
of the 3703 um2 layout.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 16

   * - Supply
     - Temperature
     - freq_khz
     - prediction_error_pct
   * - 1.1 V
     - -40 C
     - 58.4
     - 3.7
   * - 1.1 V
     - 27 C
     - 64.6
     - 1.2
   * - 1.1 V
     - 125 C
     - 70.4
     - 3.6
   * - 1.2 V
     - 27 C
     - 83.1
     - 3.5
   * - 1.3 V
     - -40 C
     - 107.1
     - 2.4
   * - 1.3 V
     - 27 C
     - 103.2
     - 5.4
   * - 1.3 V
     - 125 C
     - 99.3
     - 6.1

One run of the clock bench takes about 3 s on one core (ss and -40 C,
extracted, with signoff's own steps), and the 18 runs of clock_window take
36 s on one core on the schematic.

Under the planted fault, ``signoff run signoff/osc_pair.toml --only faults
-j 2`` on the first drawing of the ring (5368 um2, 117.5 kHz at ff and -40 C)
read 216.4 kHz at ff and -40 C on the extracted netlist of the patched copy,
against 235 kHz by hand, and clock_window failed at 6 of its 18 points (99.7
to 216.4 kHz), so the fault was caught. The fast corner rose by a factor of
1.84 rather than 2, and the cause of the shortfall was not studied. On the
present drawing the hand figure is about 249 kHz, and the ``signoff run`` of
``.ci/run`` on 23 Dec 2026 read 229.9 kHz there under the patch, with 8 of
the 18 points over 160 kHz (again 1.84 times the clean figure).

Clock below the CCO
~~~~~~~~~~~~~~~~~~~

The clock_below_cco row needs the top cell and its pair bench, which are not
built yet. The table below is what you can expect from the two cells run
apart. The CCO column comes from the first sweep point (200 nA) of
``views/cco_sweep.sp``, run with ngspice on ``build/extracted/cco.spice`` at
each corner and temperature (the ``make crossings`` run of the CCO guide,
4997 um2 layout), and the clock column is the extracted clock_window run
above.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 14

   * - Corner
     - Temperature
     - CCO at 200 nA, kHz
     - Clock, kHz
     - Ratio
   * - tt
     - -40 C
     - 155.9
     - 81.2
     - 1.92
   * - tt
     - 27 C
     - 161.8
     - 83.1
     - 1.95
   * - tt
     - 125 C
     - 169.1
     - 84.5
     - 2.00
   * - ss
     - -40 C
     - 137.2
     - 49.8
     - 2.75
   * - ss
     - 27 C
     - 144.3
     - 54.2
     - 2.66
   * - ss
     - 125 C
     - 149.6
     - 58.7
     - 2.55
   * - ff
     - -40 C
     - 176.9
     - 124.7
     - 1.42
   * - ff
     - 27 C
     - 182.6
     - 121.6
     - 1.50
   * - ff
     - 125 C
     - 203.7
     - 117.4
     - 1.74
   * - sf
     - -40 C
     - 158.1
     - 57.4
     - 2.76
   * - sf
     - 27 C
     - 167.5
     - 65.2
     - 2.57
   * - sf
     - 125 C
     - 173.8
     - 73.4
     - 2.37
   * - fs
     - -40 C
     - 152.6
     - 100.2
     - 1.52
   * - fs
     - 27 C
     - 157.9
     - 96.0
     - 1.64
   * - fs
     - 125 C
     - 223.1
     - 91.3
     - 2.44

The least ratio is 1.42, at ff and -40 C, where the clock is fastest.
