Current-controlled oscillator
=============================

The CCO turns the input current into a frequency. It is a relaxation
oscillator with two timing capacitors. A copy of the input current charges one
capacitor while the other is held discharged, and a threshold inverter on each
capacitor flips a latch when its ramp reaches the inverter's switching
threshold V_M. The latch then swaps the roles of the two capacitors, so each
half period lasts C V_M / I plus the loop delay. The cell is ``cco``, and the
sizer writes its netlist.

Operation
---------

Input branch
~~~~~~~~~~~~

The sensing device draws the input current out of IIN. The current flows from
VDD through a PMOS cut, a diode-connected lvt PMOS and a native
``nfet_03v3_nvt`` cascode (W/L 2/0.9) into IIN. The diode PMOS is 8 um long and
is split into fingers of 16 um. An equal PMOS copies the current 1:1 to the
charge switches of the timing capacitors.

The cascode holds IIN near a target voltage V_T, so the sensing device sees a
drain bias that moves little with current, and the mirror keeps its headroom
at 1.2 V. The target is the difference of two gate voltages at the same
current, one of a standard ``nfet_01v8`` and one of an ``nfet_01v8_lvt``, both
1 um long:

.. math::

   V_T = V_{GS,\mathrm{std}} - V_{GS,\mathrm{lvt}}

A diode-connected standard NMOS sets the first gate voltage, and an lvt
follower from its gate places V_T on the source of a replica native. The
replica is half the size of the cascode and carries half of the input current,
so it runs at the cascode's current density. An lvt follower shifts the
replica's drain down to the cascode gate and closes the loop. The replica and
the cascode then see the same gate-source voltage, so V(IIN) settles at V_T and
the native's threshold drops out. The target branch also carries half of the
input current through reference devices of half the width the sizer chose, so
they run at the current density of the device table.

Timing loop
~~~~~~~~~~~

Two ``cap_mim_m3_1`` capacitors (C1 and C2) are charged in turn through lvt
PMOS charge switches. Each capacitor drives a threshold inverter of
``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` devices at L 0.35 um, and the
inverter's switching threshold V_M is the reference voltage, so no separate
reference is needed. Two more inverters of the same size follow each
threshold inverter. The ramp on the capacitor is slow, so a single inverter
crosses its threshold slowly and late by an amount that grows with the ramp
rate. The two gain stages sharpen the crossing and keep that error small. The
third stage drives the set or reset input of a NAND latch with outputs Q and
QB.

The threshold inverter does not sense the capacitor directly. A native
``nfet_03v3_nvt`` with its gate at VDD sits between each charge switch and its
capacitor, and the inverter senses the switch side. While the capacitor
charges, that node rides I R above the capacitor, so the stage trips R C
earlier at every current. This cancels most of the loop delay, which would
otherwise bend the response down at the top of the range. The native
conducts in its linear region with an overdrive of VDD - V_M - Vt when the
stage trips, and the discharge switch acts on the capacitor itself.

The latch drives only two small buffers, so it regenerates quickly. Each
buffer is two inverters, and the first one switches high, near 0.7 V. Q low
turns on the charge switch of C1 through its buffer, and QB low turns on the
charge switch of C2. Because the first buffer inverters switch high, a charge
switch turns off only after the latch has regenerated, and at the latch's
midpoint both switches are on. No capacitor can then be left parked at its
threshold with both switches off, which a start-up run at ff and 27 C showed
with buffers that switched low.

Each discharge switch is driven by a NAND of the buffered far latch output
and EN. When C1 reaches V_M, the set input falls and Q rises. QB then falls,
the buffers turn the charge current over to C2, and only after that does the
NAND of the buffered QB and EN turn on the discharge switch of C1. The
capacitor is therefore discharged only after the latch has regenerated, so
the discharge switch cannot sink the input current while the latch is still
undecided (the design review of the plan, finding 10). The second half period
runs the same way with the roles swapped. OUT is the inverse of the buffered
QB.

Power-down
~~~~~~~~~~

An inverter inside the cell makes the inverted enable ENB from EN. While EN is
low, the following hold:

* Each of the four supply paths (input, target, replica and mirror) is cut by
  its own lvt PMOS of L 1 um whose gate is ENB.
* An NMOS clamp pulls IIN to VSS, so the sensing device keeps drawing its
  current from VSS and IIN stays near 0 V.
* Pull-downs hold the replica's drain and the cascode gate at VSS.
* EN is the third input of the QB gate, so QB is held high, and Q is low
  because C1 is discharged.
* Both discharge switches are on, so both capacitors are held at 0 V.
* OUT is low.

When EN rises, the bias starts and C1 charges first from 0 V.

lvt devices are used only in the threshold inverters and the latch, or at a
length of at least 1 um, to keep the leakage of the off devices low.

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
     - 1.2 V
   * - VSS
     - supply
     - ground and substrate
   * - EN
     - input
     - high runs the CCO, low powers it down, resets the latch and discharges
       both capacitors
   * - IIN
     - analog
     - input current, drawn out of the cell by the sensing device (200 nA to
       5 uA), at a voltage that the sizer keeps between 0.15 and 0.6 V, and
       clamped to VSS while EN is low
   * - OUT
     - output
     - full-swing square wave at the CCO frequency, low while EN is low

The largest capacitance that IIN may carry is still open (the design review,
section Second review of the plan, case 2).

Sizing
------

The sizer works from design equations and a device table. The table holds the
threshold, current factor, leakage and diode gate voltages at 200 nA and 5 uA
of each characterised geometry at every corner and temperature, and it is
written by the characterisation script under ``char/``.

Frequency and timing capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a loop delay Td at each threshold crossing, the frequency is

.. math::

   f = \frac{1}{2 C V_M / I + 2 T_d}

The threshold inverter follows the square law, so its switching threshold is

.. math::

   V_M = \frac{V_{tn} + r\,(V_{DD} - |V_{tp}|)}{1 + r},
   \qquad r = \sqrt{\frac{k_p W_p}{k_n W_n}}

The sizer sets the frequency at the top of the range from the frequency plan
(the plan, section Frequency plan). The factor 1.4 is the margin of the CCO at
200 nA over the clock at the worst corner, and 2.4 is the spread of the ratio
of the two frequencies:

.. math::

   f_{max} = \frac{I_{max}}{I_{min}} \times 1.4 \times \sqrt{2.4}
             \times \sqrt{f_{clk,low}\, f_{clk,high}}

Each timing capacitor then takes

.. math::

   C = \frac{I_{max}}{2 V_M f_{max}}

with V_M at tt and 27 C. The capacitor is square, and its side is rounded up
to the next 0.5 um.

Headroom
~~~~~~~~

The input branch must fit between the rails at every corner, every
temperature and both ends of the range:

.. math::

   V_{DD} = V_{cut} + V_{SG} + V_{DS} + V(IIN)

V_SG is the diode PMOS's gate voltage from the device table, V(IIN) is V_T
from the two reference devices, and V_cut is the drop across the PMOS cut in
its linear region. The cascode's V_DS is what remains. The rules are:

* V(IIN) is at least 0.15 V and at most 0.6 V.
* V_DS of the cascode is at least 0.15 V.
* The smallest margin against these rules is at least 0.02 V. The operating
  point bench (``bench/input_op.tcl``) reads V(IIN) up to 0.047 V below the
  sizer's figure at sf and -40 C, so the margin is kept above the table's
  resolution.

The sizer tries mirror widths of 32, 64, 96 and 128 um at L 8 um and takes the
narrowest that closes. For each width it tries standard reference widths of
1 to 4 um and lvt reference widths of 16, 24 and 32 um, all 1 um long, and
keeps the pair with the largest margin. A spec whose headroom does not close
with any of these is refused.

Loop delay
~~~~~~~~~~

The loop delay is the chain from the capacitor's crossing to the charge
switch. The sizer adds the two gain stages, the latch pull-up and its stacked
pull-down into the first buffer, and the two buffer inverters, the last one
driving the switch gate. Each stage is its load charged through half the
supply by the square-law current of the driving device at full gate drive.
Every logic node carries 20 fF of wiring, a figure taken from the extracted
layout. The sizer widens the threshold inverters and gain stages (0.42, 0.64,
0.84 or 1.26 um for both devices) and the latch (the same NMOS width, twice
that for the PMOS) until

.. math::

   2\, T_d\, f_{max} \le 0.03

at every corner and temperature. A spec that misses this budget at the widest
choice is refused. The estimate leaves out the slow crossing of the first
threshold inverter, which the extracted cco_sweep runs show as the main bend
at ss and -40 C.

Delay compensation
~~~~~~~~~~~~~~~~~~

The sizer predicts the linearity figure of the 9-point sweep at every corner
and temperature from the frequency equation below, and picks the width of the
series native (none, 1, 1.5, 2, 3 or 4 um, at L 0.9 um) that gives the
smallest worst figure. The native's resistance at the crossing is

.. math::

   R = \frac{1}{k_p\,(W/L)\,(V_{DD} - V_M - V_t)}

with k_p and V_t of the native from the device table.

Predictions
~~~~~~~~~~~

The sizer predicts the frequency at each sweep current at every corner and
temperature as

.. math::

   f = \frac{1}{2 C V_M / I + 2 (T_d + t_r(I) - R C)},
   \qquad t_r = \sqrt{\frac{C_{stage} V_{DD}}{g_m I / C}}

C is the MIM capacitance at that corner plus the gates of the threshold
inverter and 70 fF on the timing node (wiring from the extracted layout and
the switch junctions). t_r is how late the threshold inverter's output
crosses on the ramp: its output current grows as g_m times the ramp rate
times the time, and it must move the next stage's gate and 5 fF of wire by
half the supply. g_m is the square-law transconductance of both devices at
V_M. t_r falls as the inverse square root of the current, so it bends the
response without being a constant delay.

Sizes for the default spec
~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizer's run on ``specs/sky130_1v2.tcl`` chose these sizes.

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - Part
     - Size
   * - Diode and mirror PMOS
     - 128 um in 8 fingers, L 8 um
   * - Standard and lvt reference
     - 4 um and 32 um at L 1 um, built at half width for half the current
   * - Threshold inverter and gain stages, NMOS and PMOS
     - 0.84 um and 0.84 um, L 0.35 um
   * - Latch NMOS and PMOS
     - 0.84 um and 1.68 um, L 0.35 um
   * - Series native
     - 1.5 um, L 0.9 um
   * - Timing capacitor
     - 21.5 um square (0.937 pF at tt)
   * - Target frequency at 5 uA, f_max
     - 4.338 MHz
   * - Loop delay share, 2 Td f_max
     - 2.79%
   * - Predicted worst linearity
     - 1.96%
   * - Smallest headroom margin
     - 0.022 V

Running the sizer
-----------------

You run the sizer on a spec and name the folder for its views:

.. code-block:: sh

   tclsh bin/riot-sizer specs/sky130_1v2.tcl -o views

``make views`` runs the same command. The sizer builds every view in memory
first, so a refused spec writes nothing, and the message names the spec key
and the reason. The input range must be 200 nA to 5 uA, because the device
table holds the diode figures at those two currents only. The same spec gives
the same files byte for byte, and the first line of each file names the
command that wrote it.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - View
     - Contents
   * - ``views/cco.spice``
     - the ``cco`` subcircuit
   * - ``views/cco_sizes.txt``
     - the chosen sizes, the capacitance, f_max, the loop delay share, the
       gate area and the headroom table at every corner, temperature and end
       of the range
   * - ``views/cco_predict.tcl``
     - the predicted frequency at the 9 sweep currents at every corner and
       temperature
   * - ``views/cco_layout.tcl``
     - the Magic script of the layout
   * - ``views/cco_sweep.sp``
     - the sweep bench
   * - ``views/cco_point.sp``
     - the bench at 1 uA

Layout
------

The netlist and the layout script are written from one device list, so both
take every size from the same value. The script reads ``views/cco.spice``,
places its devices in rows, and lays the two capacitors on metal 3 and 4 over
the lower rows. ``make layout`` runs Magic in batch with the kit's rc file
and writes the GDS to ``build/gds/cco.gds``. Magic's DRC count is printed at
the end of the run. Set ``RIOT_BUILD`` to write into another build folder.

Benches
-------

Both benches sink the input current with a source whose current falls to zero
as IIN reaches 0 V, so the sink cannot pull IIN below ground. EN rises at
100 ns. Each bench waits 1.5 us for the bias to start and then counts
periods on the rising edges of OUT at half the supply. It lets 2 periods
settle and measures the next 5, and the frequency is 5 divided by their
length. Each run lasts 1.5 us plus 18 periods at the slowest frequency that
the sizer predicts for that current over every corner and temperature. A CCO
that stalls never reaches its seventh edge, so its measurement fails and the
run fails with it.

cco_sweep runs 9 currents spaced evenly in log(I) from 200 nA to 5 uA, both
ends included, and restarts from power-down at each one. Its post step
(``bench/cco_sweep_post.tcl``) reads the 9 points, refuses a run with a point
missing or garbled, and prints two figures. The linearity figure is the one
the plan defines (the plan, section Frequency plan). The line f = a + b I is
fitted to minimise the sum of the squared relative deviations
:math:`(f_i - f_{fit,i}) / f_i`, and the figure is the largest
:math:`|f_i - f_{fit,i}| / f_{fit,i}`, in percent. The prediction error is the
largest deviation of the sizer's prediction at that corner and temperature
from the simulated frequency, in percent.

cco_point runs the CCO at 1 uA and prints its frequency.

.. list-table::
   :header-rows: 1
   :widths: 14 22 20 34

   * - Bench
     - Prints
     - Row and limit
     - Conditions
   * - cco_sweep
     - linearity_pct
     - cco_linearity, at most 3%
     - tt, ss and ff at -40, 27 and 125 C
   * - cco_sweep
     - prediction_error_pct
     - cco_prediction, at most 10%
     - tt, 27 C
   * - cco_point
     - freq_mhz
     - cco_sigma (stretch), sigma/mean at most 0.03
     - 30 fixed-seed mismatch samples at tt

Every row is judged on the netlist that Magic extracts from the layout.

Running the tests and benches
-----------------------------

You build and check the CCO with these targets:

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Command
     - What it does
   * - ``make views``
     - runs the sizer on the default spec into ``views/``
   * - ``make layout``
     - draws the layout with Magic into ``build/``
   * - ``make test``
     - runs the project's own tests
   * - ``make signoff``
     - runs ``signoff run signoff/osc_pair.toml`` on what was built

While you work on the CCO, you can run one bench at one corner and read all
that it prints:

.. code-block:: sh

   signoff sim signoff/osc_pair.toml cco_sweep --corner tt

Add ``--schematic`` to run the bench on the schematic netlist instead of the
extracted one.

Measured figures
----------------

The figures below come from ``signoff sim signoff/osc_pair.toml cco_sweep``
on the netlist that Magic extracted from the layout, run on 22 Dec 2026 with
the sizes above.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 16

   * - Corner
     - Temperature
     - linearity_pct
     - prediction_error_pct
   * - tt
     - -40 C
     - 1.36
     - 7.63
   * - tt
     - 27 C
     - 0.83
     - 6.91
   * - tt
     - 125 C
     - 0.28
     - 6.88
   * - ss
     - -40 C
     - 2.17
     - 8.41
   * - ss
     - 27 C
     - 1.10
     - 6.38
   * - ss
     - 125 C
     - 0.34
     - 5.53
   * - ff
     - -40 C
     - 1.08
     - 8.02
   * - ff
     - 27 C
     - 0.79
     - 7.81
   * - ff
     - 125 C
     - 0.30
     - 8.58

The cco_linearity row (at most 3%) is met at every point, with the worst
figure at ss and -40 C, and cco_prediction is judged at tt and 27 C only. The
``signoff run`` inside ``.ci/run`` on the same commit gave the same figures,
a layout area of 14558 um2 (figure cco.area_um2) and a cco_sigma of 0.0115
over 30 mismatch samples at tt (stretch row, at most 0.03).
