Current-controlled oscillator
=============================

The CCO turns the input current into a frequency. It is a relaxation
oscillator with two timing capacitors. A copy of the input current charges one
capacitor while the other is held discharged, and a threshold inverter on each
capacitor flips a latch when its ramp reaches the inverter's switching
threshold. The latch then swaps the roles of the two capacitors, so each
half period lasts C V+ / I plus the loop delay, where V+ is the upper trip
point of the threshold stage. The cell is ``cco``, and the
sizer writes its netlist.

Operation
---------

Input branch
~~~~~~~~~~~~

The sensing device draws the input current out of IIN. The current flows from
VDD through a PMOS cut, a diode-connected lvt PMOS and a native
``nfet_03v3_nvt`` cascode (W/L 2/0.9) into IIN. The diode PMOS is 4 um long
and 64 um wide, split into fingers of 16 um. An equal PMOS copies the current
1:1 to the charge switches of the timing capacitors. The sizer picks the
mirror's length and width (see Mirror below).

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
PMOS charge switches. Each capacitor drives a Schmitt threshold stage of
``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` devices at L 0.35 um: two stacked
NMOS with their gates on the capacitor, a PMOS pull-up, and a feedback NMOS
from VDD to the middle of the stack with its gate on the stage output. While
the output is high, the feedback device holds the middle node up, so the
stack conducts only once the ramp reaches the upper trip point V+. The
output then falls, the feedback device lets go and the stage regenerates.
A plain inverter on a ramp of a few mV/ns crosses its threshold slowly, and
at 1.1 V and -40 C both of its devices sit near their thresholds, which made
the first CCO's loop delay about 16 ns. The capacitor only ramps upward
through the stage, so V+ is the oscillator's threshold and no separate
reference is needed. Two inverters follow each stage and drive the set or
reset input of a NAND latch with outputs Q and QB.

The threshold stage does not sense the capacitor directly. A native
``nfet_03v3_nvt`` with its gate at VDD sits between each charge switch and its
capacitor, and the stage senses the switch side. While the capacitor charges,
that node rides I R above the capacitor, so the stage trips R C earlier at
every current. This cancels most of the loop delay, which would otherwise
bend the response down at the top of the range. The native conducts in its
linear region with an overdrive of VDD - V+ - Vt when the stage trips, and
the discharge switch acts on the capacitor itself.

Each charge switch is driven by one inverter from the far latch output: the
gate of the C1 switch (W1) is the inverse of QB, and the gate of the C2
switch (W2) is the inverse of Q. The inverters have a strong standard NMOS
(W/L 2/0.15) and an lvt PMOS of L 1 um. When C2 reaches V+, QB rises first,
W1 falls and C1 starts to charge. Q falls after QB has risen, so the C2
switch turns off only after the C1 switch is on, and the mirror current
always has a path. At the latch's midpoint both switches are on, so no
capacitor can be left parked at its threshold with both switches off.

Each discharge switch is driven by a NAND of the far latch output and EN.
When C1 reaches V+, the set input falls and Q rises. QB falls only after
that, and only then does the NAND of QB and EN turn on the discharge switch
of C1. The capacitor is therefore discharged only after the latch has
regenerated, so the discharge switch cannot sink the input current while the
latch is still undecided (the design review of the plan, finding 10). The
second half period runs the same way with the roles swapped. A two-inverter
buffer of QB drives the output inverter, and OUT is the inverse of QB.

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
* Both discharge switches are on, so both capacitors are held at 0 V. The C1
  switch is on and the C2 switch is off, but the mirror is cut.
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

The sensing device may add up to 5 pF on IIN. With 5 pF on IIN and 200 nA
drawn, the CCO periods settle to within 2% of their final value no later than
12.5 us after EN rises, one period of the 80 kHz design-centre clock.
``bench/iin_capacity.tcl`` showed this at tt, ss and ff at -40 and 125 C on
the extracted netlist (23 Dec 2026), and ``tests/iin_cap.test`` keeps the
5 pF case at ss and both temperatures. The window controller opens its gate
about two clock periods after EN (readout guide, section Sequence).
At 10 pF the periods are still off by more than 2% after 12.5 us at tt and
ss at 125 C and at ff and -40 C, so the first counting window can read wrong
where the clock runs near 160 kHz.

The limit comes from the loop of the mirror gate, the replica and IIN. The
replica makes the cascode copy the mirror current, so a step of IIN moves
the mirror gate, and with the 4 um mirror that loop rings. The follower of
the replica therefore drives a node VF, and the cascode gate hangs on VF
through a lag-lead: two equal MOS resistors (``nfet_01v8`` W/L 0.42/14 with
the gate at VDD, about 375 kOhm each at tt and 27 C) and a 45 x 21.5 um MIM
capacitor from their middle to VSS. A fast change of VF reaches the cascode
gate at half strength, a slow one in full, and no DC current flows, so
V(IIN) keeps its value. Both resistors are the same device, so their ratio
holds at every corner.

Sizing
------

The sizer works from design equations and a device table. The table holds the
threshold, current factor, leakage and diode gate voltages at 200 nA and 5 uA
of each characterised geometry at every corner and temperature, the Early
voltages and threshold mismatch of the PMOS, and the trip point of the
threshold stage at 1.1, 1.2 and 1.3 V. It is written by the characterisation
script under ``char/``. Every figure that depends on the supply is worked out
at 1.1, 1.2 and 1.3 V, the range the block must serve.

Frequency and timing capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a loop delay Td at each threshold crossing, the frequency is

.. math::

   f = \frac{1}{2 C V_+ / I + 2 T_d}

V+ is the upper trip point of the Schmitt stage, taken from the device table
and interpolated linearly between the three characterised supplies. A spec
whose supply range leaves 1.1 to 1.3 V is refused, because the table holds
V+ there only.

The sizer sets the frequency at the top of the range from the frequency plan
(the plan, section Frequency plan). The factor 1.4 is the margin of the CCO at
200 nA over the clock at the worst corner, and 2.4 is the spread of the ratio
of the two frequencies:

.. math::

   f_{max} = \frac{I_{max}}{I_{min}} \times 1.4 \times \sqrt{2.4}
             \times \sqrt{f_{clk,low}\, f_{clk,high}}

Each timing capacitor then takes

.. math::

   C = \frac{I_{max}}{2 V_+ f_{max}}

with V+ at tt, 27 C and the nominal supply. The capacitor is square, and its
side is rounded up to the next 0.5 um.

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
  point bench reads V(IIN) up to 0.047 V below the sizer's figure at sf and
  -40 C, so the margin is kept above the table's resolution.

For each mirror the sizer tries standard reference widths of 1 to 4 um and
lvt reference widths of 16, 24 and 32 um, all 1 um long, and keeps the pair
with the largest margin.

Mirror
~~~~~~

The sizer tries mirrors of 16, 32, 64 and 128 um at lengths of 2, 4 and 8 um,
the smallest gate area first, and takes the first that passes four checks.

* Headroom, as above.
* Saturation of the copy at 5 uA and the low end of the supply. The charge
  switch's gate is at VSS while it conducts, so the mirror output node sits
  at the switch's own gate voltage for the current, or at V+ where that is
  higher. What is left of the supply above that node must exceed the
  mirror's overdrive by 0.1 V at every corner and temperature. The sizer
  picks the narrowest charge switch of 2, 4, 8 and 16 um (L 1 um) that
  closes this, and a mirror for which none does is skipped.
* Mismatch. The sigma of the 1:1 copy at 1 uA is

  .. math::

     \sigma = \sqrt{2}\, \sigma_{V_T} \frac{\ln 25}{V_{SG}(5\,\mu A) - V_{SG}(200\,nA)}

  with sigma_VT and the diode voltages at tt and 27 C. It must not exceed
  1.5%, so cco_sigma stays under 2% with the threshold stages' own mismatch.
* Drift at the supply ends. The diode sees its own gate voltage across it
  and the copy sees the supply less the cut and the output node, so the copy
  gain is

  .. math::

     g = \frac{1 + V_{SD,copy} / V_A}{1 + V_{SD,diode} / V_A}

  with the Early voltage V_A and both voltages interpolated in log(I)
  between the two ends of the range. The linearity figure of I g alone, at
  1.1, 1.2 and 1.3 V, every corner and temperature, must not exceed 0.75%,
  half of what the plan leaves for mirror drift and leakage (the plan,
  section Frequency plan).

A spec for which no mirror passes is refused, and the message lists which
check each mirror failed. The sizer writes the mirror's gate area, its
sigma, its drift figure and the saturation margin to ``views/cco_sizes.txt``.

Loop delay
~~~~~~~~~~

The loop delay is the chain from the threshold crossing to the other
capacitor's charge switch. The sizer adds the threshold stage pulled down
through its two stacked NMOS, the two gain stages, the latch pull-up into
its neighbour, the switch driver, the discharge gate and the output buffer,
and the driver pulling the switch gate by the full supply. Each other stage
moves its load by half the supply with the square-law current of the driving
device at full gate drive. While the latch hands over, both charge switches
conduct and share the current, so half of that handover counts too: the near
latch output falling through its stacked NMOS, then the other driver's PMOS
lifting the old switch's gate by half the supply. Every logic node carries
20 fF of wiring, a figure taken from the extracted layout. The sizer widens
the gain stages (0.42,
0.64, 0.84 or 1.26 um for both devices) and the latch (the same NMOS width,
twice that for the PMOS) until

.. math::

   2\, T_d\, f_{max} \le 0.03

at every corner and temperature at the nominal supply. A spec that misses
this budget at the widest choice is refused.

Delay compensation
~~~~~~~~~~~~~~~~~~

The sizer predicts the linearity figure of the 9-point sweep at tt, ss and ff
(the corners of the linearity row), every temperature and every supply of
the range from the frequency equation below, and picks the width of the
series native (none, 1, 1.5, 2, 3 or 4 um, at L
0.9 um) that gives the smallest worst figure. The native's resistance at the
crossing is

.. math::

   R = \frac{1}{k_p\,(W/L)\,(V_{DD} - V_+ - V_t)}

with k_p and V_t of the native from the device table.

Predictions
~~~~~~~~~~~

The sizer predicts the frequency at each sweep current at every corner,
temperature and supply as

.. math::

   f = \frac{1}{2 C V_+ / (g I) + 2 (T_d + t_r(I) - R C)},
   \qquad t_r = \sqrt{\frac{C_{stage} V_{DD}}{g_m I / C}}

C is the MIM capacitance at that corner plus the gates of the threshold
stage and 70 fF on the timing node (wiring from the extracted layout and the
switch junctions), and g is the mirror's copy gain. t_r is how late the
threshold stage's output falls on the ramp before its feedback takes over:
its output current grows as g_m times the ramp rate times the time, and it
must move the next stage's gate, the feedback gate and 20 fF of wire by half
the supply. g_m is the square-law transconductance at V+ of the PMOS and of
the NMOS stack, which counts at half its width. t_r falls as the inverse
square root of the current, so it bends the response without being a
constant delay.

Sizes for the default spec
~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizer's run on ``specs/sky130_1v2.tcl`` chose these sizes.

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - Part
     - Size
   * - Diode and mirror PMOS
     - 64 um in 4 fingers, L 4 um (768 um2 of mirror gate in all)
   * - Charge switches
     - 4 um, L 1 um
   * - Standard and lvt reference
     - 3 um and 24 um at L 1 um, built at half width for half the current
   * - Threshold stage, stacked NMOS, feedback NMOS and PMOS
     - 0.84 um, 0.42 um and 0.84 um, L 0.35 um
   * - Gain stages, NMOS and PMOS
     - 1.26 um and 1.26 um, L 0.35 um
   * - Latch NMOS and PMOS
     - 1.26 um and 2.52 um, L 0.35 um
   * - Switch drivers, NMOS and PMOS
     - 2/0.15 um standard and 4/1 um lvt
   * - Series native
     - 1 um, L 0.9 um
   * - Timing capacitor
     - 19 um square (0.732 pF at tt)
   * - Target frequency at 5 uA, f_max
     - 4.338 MHz
   * - Loop delay share, 2 Td f_max
     - 2.68%
   * - Mirror sigma at 1 uA and drift figure
     - 1.43% and 0.49%
   * - Saturation margin of the copy at 1.1 V
     - 0.042 V
   * - Predicted worst linearity, 1.1 to 1.3 V
     - 0.68% at tt, ss and ff, 2.50% with sf and fs
   * - Smallest headroom margin
     - 0.023 V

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
take every size from the same value. The script reads ``views/cco.spice`` and
places its devices in four rows, from the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Channel
   * - mirror
     - XTB, XK1, XD1, XK0, XD0, XD3, XK3, XD2, XK2, XRF
     - lower channel, above the row
   * - switch
     - XTA, input clamp and cascode, each side's threshold stage with the
       inverter after it, discharge, series native and charge switch, then
       XR0, XRS and XRY
     - lower channel, below the row
   * - logic
     - XTS1, enable inverter, each side's second inverter, switch drivers and
       discharge gates, XRC, XTS2
     - upper channel, above the row
   * - latch
     - XRA, latch, output buffer, XRB
     - upper channel, below the row

The matched devices are placed mirror-symmetrically about the middle of the
block. XD0 and XD3 sit side by side in the centre of the mirror row with XD1
and XD2 outside them, and the switch row puts XS1 and XS2 in the centre with
the two halves of the timing path on either side. The mirror output M, the switch nodes X1 and X2 and the timing
nodes C1 and C2 therefore stay in the lower channel.

The channels are routed on metal 1 tracks with metal 2 stubs, so the MIM
capacitors can lie over rows and channels alike. XCK lies over the mirror
row, and XCT1 and XCT2 lie side by side over the logic row, the upper channel
and the latch row. Every
plate is reached by a metal 4 stub and a via stack in the lower channel,
placed clear of the other capacitors. A net with pins in both channels is
joined by a metal 2 spine beside the block, on the side nearer its pins.

``make layout`` runs Magic in batch with the kit's rc file and writes the GDS
to ``build/gds/cco.gds``. Magic's DRC count and the cell area are printed at
the end of the run. Set ``RIOT_BUILD`` to write into another build folder.
The layout library in ``layout/`` holds one file for each step (drawing,
netlist, devices, placement, capacitors, routing and the final check), and
``layout/lib.tcl`` loads them all.

The drawn cell is 89.17 x 56.04 um, 4997 um2 (``make layout`` on 23 Dec
2026, 18041 um2 before the compaction and 14558 um2 for the first CCO). The
picture below is drawn from that GDS by ``make floorplan``, which runs
``doc/figures/floorplan.py`` with KLayout. From the bottom, the damping
capacitor XCK covers the middle of the mirror row, the lower channel runs
above it, then come the switch and logic rows, the upper channel and the
latch row, with the timing capacitors XCT1 and XCT2 side by side over the
top half. The metal 2 spines run down both sides.

.. image:: figures/cco_floorplan.png
   :width: 100%

The sizer estimates the cell's area beside its gate area in
``views/cco_sizes.txt``. The transistors fill four rows tallest first, each
row as long as the total run of the footprints over four, every net takes one
channel track, a third of the nets also run on a spine, and the track, spine
and channel pitches are read from ``layout/lib.tcl``. The MIMs lie over the
rows, so they only set a least area. The estimate reads 4225 um2 against the
drawn 4997 um2, and ``tests/area.test`` holds the two within 30%.

The CCO leaves 10003 um2 of the 15000 um2 area row for the ring clock, the
enable and output buffers and the top cell's wiring.

Benches
-------

Both benches sink the input current with a source whose current falls to zero
as IIN reaches 0 V, so the sink cannot pull IIN below ground. EN rises at
100 ns. Each bench waits 1.5 us for the bias to start and then counts
periods on the rising edges of OUT at half the supply. It lets 2 periods
settle and measures the next 5, and the frequency is 5 divided by their
length. Each run lasts 1.5 us plus 9 periods at the slowest frequency that
the sizer predicts for that current over every corner, temperature and supply,
which leaves two periods beyond the last measured edge. At ss, 1.3 V and
-40 C, the slowest crossing, the 200 nA point reached its last measured edge
at 52.7 us of its 71.0 us run (``signoff sim`` of the extracted CCO, 24 Dec
2026). A CCO that stalls never reaches its seventh edge, so its measurement
fails and the run fails with it.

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
   * - cco_sweep
     - linearity_pct
     - cco_linearity_low_supply (the project's own), at most 3%
     - ss and ss_crossed at 1.1 V and -40 C
   * - cco_point
     - freq_mhz
     - cco_sigma (stretch), sigma/mean at most 0.03
     - 30 fixed-seed mismatch samples at tt
   * - input_op
     - iin_v
     - iin_voltage (the project's own), 0.15 to 0.6 V
     - every corner at -40, 27 and 125 C, 200 nA and 5 uA
   * - input_op
     - cascode_vds
     - cascode_vds (the project's own), at least 0.15 V
     - every corner at -40, 27 and 125 C, 200 nA and 5 uA

input_op takes the operating point with EN held high from the start, at
200 nA and then at 5 uA, and prints V(IIN) and V(PG) - V(IIN) after each.

Every row is judged on the netlist that Magic extracts from the layout.

Crossings of supply, process and passives
------------------------------------------

``make crossings`` draws the layout, extracts it and runs cco_sweep on the
extracted netlist at 1.1, 1.2 and 1.3 V, at tt, ss, ff, sf and fs, at -40,
27 and 125 C, with ss and ff also run against the opposite passive corner
(ss with resistors and capacitors low, ff with them high). It runs one
ngspice thread a run, as many runs at once as there are cores (``-j`` sets
fewer), prints each run as it starts and ends, and writes the table to
``build/crossings.txt``. A run that fails or prints a garbled sweep fails the
target. The table gives the linearity figure, the gain at the two ends of the
range against the fitted line, and the frequency at 1 uA.

The table below compares the first CCO (commit "Share the 9-point current
grid ...", extracted) with the mended one as drawn in 4997 um2
(``tclsh bench/crossings.tcl`` on its extracted netlist, run on 23 Dec 2026).
The cco_linearity row holds at tt, ss and ff; sf and fs are given beside
them.

.. list-table::
   :header-rows: 1
   :widths: 10 10 8 8 14 14 14

   * - Process
     - Passives
     - Supply
     - Temp
     - First CCO, %
     - Mended, %
     - f at 1 uA, kHz
   * - tt
     - nominal
     - 1.1 V
     - -40 C
     - 2.21
     - 1.04
     - 804
   * - tt
     - nominal
     - 1.1 V
     - 27 C
     - 1.24
     - 0.77
     - 837
   * - tt
     - nominal
     - 1.1 V
     - 125 C
     - 0.50
     - 0.83
     - 865
   * - tt
     - nominal
     - 1.2 V
     - -40 C
     - 1.36
     - 0.69
     - 764
   * - tt
     - nominal
     - 1.2 V
     - 27 C
     - 0.82
     - 0.63
     - 791
   * - tt
     - nominal
     - 1.2 V
     - 125 C
     - 0.27
     - 0.64
     - 816
   * - tt
     - nominal
     - 1.3 V
     - -40 C
     - 0.96
     - 0.39
     - 728
   * - tt
     - nominal
     - 1.3 V
     - 27 C
     - 0.65
     - 0.40
     - 751
   * - tt
     - nominal
     - 1.3 V
     - 125 C
     - 0.26
     - 0.40
     - 773
   * - ss
     - high
     - 1.1 V
     - -40 C
     - 4.08
     - 1.12
     - 706
   * - ss
     - high
     - 1.1 V
     - 27 C
     - 1.99
     - 1.11
     - 747
   * - ss
     - high
     - 1.1 V
     - 125 C
     - 0.37
     - 1.53
     - 776
   * - ss
     - high
     - 1.2 V
     - -40 C
     - 2.17
     - 1.55
     - 672
   * - ss
     - high
     - 1.2 V
     - 27 C
     - 1.11
     - 0.99
     - 707
   * - ss
     - high
     - 1.2 V
     - 125 C
     - 0.33
     - 1.18
     - 732
   * - ss
     - high
     - 1.3 V
     - -40 C
     - 1.36
     - 0.94
     - 644
   * - ss
     - high
     - 1.3 V
     - 27 C
     - 0.74
     - 0.75
     - 672
   * - ss
     - high
     - 1.3 V
     - 125 C
     - 0.32
     - 0.90
     - 693
   * - ss
     - low
     - 1.1 V
     - -40 C
     - 4.71
     - 0.99
     - 878
   * - ss
     - low
     - 1.1 V
     - 27 C
     - 2.72
     - 0.59
     - 929
   * - ss
     - low
     - 1.1 V
     - 125 C
     - 0.93
     - 0.85
     - 966
   * - ss
     - low
     - 1.2 V
     - -40 C
     - 2.72
     - 1.23
     - 837
   * - ss
     - low
     - 1.2 V
     - 27 C
     - 1.70
     - 0.50
     - 881
   * - ss
     - low
     - 1.2 V
     - 125 C
     - 0.76
     - 0.61
     - 912
   * - ss
     - low
     - 1.3 V
     - -40 C
     - 1.82
     - 0.67
     - 802
   * - ss
     - low
     - 1.3 V
     - 27 C
     - 1.22
     - 0.47
     - 838
   * - ss
     - low
     - 1.3 V
     - 125 C
     - 0.62
     - 0.44
     - 864
   * - ff
     - low
     - 1.1 V
     - -40 C
     - 1.50
     - 0.47
     - 913
   * - ff
     - low
     - 1.1 V
     - 27 C
     - 0.99
     - 0.37
     - 941
   * - ff
     - low
     - 1.1 V
     - 125 C
     - 0.48
     - 0.41
     - 981
   * - ff
     - low
     - 1.2 V
     - -40 C
     - 1.07
     - 0.24
     - 864
   * - ff
     - low
     - 1.2 V
     - 27 C
     - 0.76
     - 0.34
     - 889
   * - ff
     - low
     - 1.2 V
     - 125 C
     - 0.29
     - 0.28
     - 926
   * - ff
     - low
     - 1.3 V
     - -40 C
     - 0.84
     - 0.24
     - 822
   * - ff
     - low
     - 1.3 V
     - 27 C
     - 0.67
     - 0.47
     - 845
   * - ff
     - low
     - 1.3 V
     - 125 C
     - 0.36
     - 0.22
     - 878
   * - ff
     - high
     - 1.1 V
     - -40 C
     - 1.02
     - 0.85
     - 731
   * - ff
     - high
     - 1.1 V
     - 27 C
     - 0.52
     - 0.75
     - 755
   * - ff
     - high
     - 1.1 V
     - 125 C
     - 0.12
     - 0.91
     - 786
   * - ff
     - high
     - 1.2 V
     - -40 C
     - 0.68
     - 0.58
     - 692
   * - ff
     - high
     - 1.2 V
     - 27 C
     - 0.40
     - 0.53
     - 713
   * - ff
     - high
     - 1.2 V
     - 125 C
     - 0.23
     - 0.67
     - 742
   * - ff
     - high
     - 1.3 V
     - -40 C
     - 0.56
     - 0.29
     - 658
   * - ff
     - high
     - 1.3 V
     - 27 C
     - 0.31
     - 0.30
     - 677
   * - ff
     - high
     - 1.3 V
     - 125 C
     - 0.08
     - 0.44
     - 704
   * - sf
     - nominal
     - 1.1 V
     - -40 C
     - 6.77
     - 1.11
     - 800
   * - sf
     - nominal
     - 1.1 V
     - 27 C
     - 3.43
     - 0.98
     - 860
   * - sf
     - nominal
     - 1.1 V
     - 125 C
     - 1.51
     - 0.49
     - 899
   * - sf
     - nominal
     - 1.2 V
     - -40 C
     - 3.15
     - 0.56
     - 768
   * - sf
     - nominal
     - 1.2 V
     - 27 C
     - 1.96
     - 0.65
     - 815
   * - sf
     - nominal
     - 1.2 V
     - 125 C
     - 0.96
     - 0.41
     - 846
   * - sf
     - nominal
     - 1.3 V
     - -40 C
     - 1.91
     - 0.53
     - 738
   * - sf
     - nominal
     - 1.3 V
     - 27 C
     - 1.32
     - 0.64
     - 774
   * - sf
     - nominal
     - 1.3 V
     - 125 C
     - 0.64
     - 0.49
     - 800
   * - fs
     - nominal
     - 1.1 V
     - -40 C
     - 0.09
     - 2.08
     - 813
   * - fs
     - nominal
     - 1.1 V
     - 27 C
     - 0.27
     - 2.39
     - 823
   * - fs
     - nominal
     - 1.1 V
     - 125 C
     - 2.37
     - 3.50
     - 879
   * - fs
     - nominal
     - 1.2 V
     - -40 C
     - 0.24
     - 2.29
     - 758
   * - fs
     - nominal
     - 1.2 V
     - 27 C
     - 0.23
     - 1.87
     - 774
   * - fs
     - nominal
     - 1.2 V
     - 125 C
     - 2.27
     - 2.95
     - 829
   * - fs
     - nominal
     - 1.3 V
     - -40 C
     - 0.30
     - 1.61
     - 716
   * - fs
     - nominal
     - 1.3 V
     - 27 C
     - 0.22
     - 1.27
     - 734
   * - fs
     - nominal
     - 1.3 V
     - 125 C
     - 2.20
     - 2.46
     - 787

Every tt, ss and ff case now reads at most 1.55% (ss, -40 C, 1.2 V), against
4.71% before, and the worst at each supply is 1.53% at 1.1 V (ss, 125 C),
1.55% at 1.2 V and 0.94% at 1.3 V (both ss, -40 C). sf reads at most 1.11%.
fs reads up to 3.50% at 125 C and 1.1 V, beside the row: there the response
bends upward, because the diode PMOS has only about 47 mV across it at
200 nA, so the copy runs high at the bottom of the range, and the series
native over-compensates a loop delay that is short at that corner. The
frequency at 1 uA rises by about 5% from 1.2 to 1.1 V at tt and 27 C, because
V+ follows the supply, which feeds the count drift.

The two cases that missed before the mend (ss and ss with passives low, both
at 1.1 V and -40 C) are kept as the row cco_linearity_low_supply of the
project's configuration, with the corner ss_crossed for the passive crossing.

At ss, -40 C and 1.1 V, with either passive corner, the sweep times the
5 uA point (rises 2 to 7 counted from 1.4 us after EN) while the cascode gate
is still settling (design review, section Review of the mended CCO, R12), so
the 5 uA point and the linearity figures of those two rows read low. In two
ngspice runs of the sweep's 5 uA point alone, carried on to 30 us, on the
extracted CCO of the cco_sweep run at ss, 1.1 V and -40 C (24 Dec 2026), the
cascode gate stood at 0.27 V in the sweep's window against 0.40 V at 29 us
with passives high, and at 0.30 V against 0.39 V with passives low.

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

The figures below come from ``signoff run signoff/osc_pair.toml`` on the
netlist that Magic extracted from the 4997 um2 layout, run on 23 Dec 2026
with the sizes above.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16

   * - Corner
     - Temperature
     - linearity_pct
   * - tt
     - -40 C
     - 0.61
   * - tt
     - 27 C
     - 0.58
   * - tt
     - 125 C
     - 0.65
   * - ss
     - -40 C
     - 1.52
   * - ss
     - 27 C
     - 0.98
   * - ss
     - 125 C
     - 1.23
   * - ff
     - -40 C
     - 0.20
   * - ff
     - 27 C
     - 0.32
   * - ff
     - 125 C
     - 0.29

The cco_linearity row (at most 3%) is met at every point, with the worst
figure at ss and -40 C. cco_prediction reads 4.02% at tt and 27 C (at most
10%). The row cco_linearity_low_supply reads 1.06% at ss and 0.98% at
ss_crossed, both at 1.1 V and -40 C; these read low, because the sweep times
the 5 uA point there while the cascode gate is still settling (section
Crossings of supply, process and passives). The input operating point keeps
V(IIN) between 0.158 V (sf, -40 C, 200 nA) and 0.242 V, and the cascode at
least 0.222 V (sf, -40 C, 5 uA). cco_sigma reads 0.0183 over 30 mismatch
samples at tt (stretch row, at most 0.03). The layout area is 4997 um2
(figure cco.area_um2).

