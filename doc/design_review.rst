Design review
=============

Three reviewers read the plan of the oscillator pair and checked it by hand
calculation, and no simulation was run for that review. Finding 10 came from a
survey simulation run afterwards. The first table keeps every finding with the
case that fails, the fix or the reason there is none, and the test or run that
covers it. The second table holds the cases of a second review of the plan.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 24 24 24 12

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering test or run
     - Status
   * - 1
     - Loop delay eats the linearity row
     - serious
     - The plan let the loop delay take up to 6% of the period at 5 uA. The
       linearity figure was then 2.8% on 9 points and 3.0% on 25, so it
       depended on the grid, and a 1% drift of the mirror gain over the range
       was enough to break the 3% row.
     - The loop delay is held to 3% of the period at 5 uA (2 Td f at most
       0.03, Td under about 3.5 ns). Each timing capacitor is about 1 pF, and
       the figure is always taken on the same 9-point grid.
     - The cco_sweep bench in ``signoff run`` judges cco_linearity at tt, ss
       and ff at -40, 27 and 125 C on the extracted netlist.
       ``tests/measure.test`` computes the figure of a synthetic delay-limited
       response and expects 1.4% for an e_max of 3% on the 9-point grid.
     - Fix built, and ``tests/measure.test`` passes. A series native
       between each charge switch and its capacitor cancels most of the
       remaining loop delay. The extracted cco_sweep runs of 22 Dec 2026
       read at most 2.17% (ss, -40 C). Before that compensation the worst
       figure was 3.87% at ss and -40 C, after attempts with one threshold
       inverter (tt 4.4 to 5.2%), gathered timing logic (tt 2.6 to 3.1%),
       two gain stages with a buffered latch (ss -40 C 3.68%) and
       make-before-break switch drive (ss -40 C 3.87%).
   * - 2
     - A fixed cascode gate cannot hold IIN
     - serious
     - The native's Vgs at 5 uA spreads by about 0.34 V over the corners and
       temperatures and falls further at 200 nA. Any fixed gate voltage lets
       V(IIN) move by at least 0.40 V, so no gate voltage fits the window and
       the sizer would refuse its own default spec.
     - The cascode gate is driven from a half-size replica native that carries
       half the input current with its source at the target voltage, so the
       native's threshold cancels. The sizer checks the headroom at every
       corner, temperature and end of the range and refuses a spec where it
       does not close.
     - ``tests/equations.test`` compares the headroom with a hand calculation.
       The sizer's headroom check refuses a spec that does not close.
       ``bench/input_op.tcl``, run from ``tests/cco_sim.test``, finds the
       operating point at 200 nA and 5 uA at every corner and temperature.
     - Fix built. The sizer's run on the default spec leaves a headroom margin
       of 0.022 V, and ``bench/input_op.tcl`` passes at all 30 points, with
       the lowest V(IIN) at sf, -40 C and 200 nA.
   * - 3
     - Planted starving-width fault goes uncaught
     - serious
     - Doubling a single starving device moves the fast-corner clock by only a
       few percent, so it stays inside 160 kHz and the planted fault passes.
     - Every starving device on both rails of every stage takes its width from
       one value of the sizer, which the netlist and the layout script both
       take, and the fault doubles that value (about 249 kHz at the fast
       corner by hand). A width changed in the layout script alone makes the
       layout differ from the schematic, so extraction stops with an error.
     - The ring clock and its planted fault ``starving_width``, which must
       fail clock_window, run by ``signoff run signoff/osc_pair.toml --only
       faults -j 2``.
     - Fix built. On the first drawing of the ring the patched extracted
       ring ran at 216.4 kHz at ff and -40 C (117.5 kHz without it), and
       clock_window failed at 6 of its 18 points. The ring is now drawn in
       3703 um2 and runs at 124.7 kHz there, and under the patch the
       ``signoff run`` of ``.ci/run`` read 229.9 kHz, with 8 of 18 points
       failing.
   * - 4
     - EN shorted to VDD at the port cannot be caught
     - serious
     - A patch that joins the EN and VDD port nets stops extraction with an
       error, and an error is not a caught fault.
     - EN enters ``osc_pair`` through two inverters, and the fault ties the
       buffered enable ENI to VDD with a metal4 bar in the layout only. With
       EN low the buffer's pull-down then shorts VDD to VSS and both
       oscillators run.
     - The fault enable_tied_high in ``signoff run``
       (``tests/faults/enable_tied_high.patch``). On a patched copy
       ``signoff run --only faults`` read power_down_current at 160307 nA
       against 100 nA (about 140 uA by hand for the pull-down alone).
     - Built and caught.
   * - 5
     - IIN floats in power-down
     - serious
     - With every path cut and the 1 uA sink still on, IIN falls until the
       native's source junction conducts near -0.6 V. Devices with their gate
       at VSS then turn on, and the sink is fed from VDD (1000 to 2000 nA
       against the 100 nA row).
     - Each supply path of the CCO has its own PMOS cut, and an NMOS clamp
       pulls IIN to VSS while EN is low, so the sink is fed from VSS.
     - The supply bench takes an operating point with EN low and an ideal
       1 uA sink that can pull IIN below VSS, for power_down_current at tt
       and 27 C, and a second one at 5 uA. The project's row iin_power_down
       holds V(IIN) within 50 mV of VSS at both currents at every corner and
       temperature.
     - Built. A schematic run at tt and 27 C reads 27.4 nA, and V(IIN) at
       -3.4 mV (1 uA) and -16.9 mV (5 uA) with the clamp at W/L 2/1.
   * - 6
     - The top bench can overrun the CI time
     - serious
     - Fifteen runs of a transistor-level counter beside a CCO of several MHz
       were estimated at 13 to 38 minutes on 2 cores, on top of 20 to 25
       minutes for the rest of CI.
     - The top bench runs exactly 4 clock periods and measures both
       frequencies inside them. Each bench sets its time limit from one timed
       local run.
     - The timing table of the README and the CI log's timing of
       ``signoff run``.
     - Not built yet.
   * - 7
     - The power-down target does not close with lvt devices everywhere
     - minor
     - At least 17 devices are off with EN low. A short lvt PMOS leaks about
       1 nA at tt and 27 C, so a 10 nA target cannot close, and the 100 nA row
       holds only while each device stays under about 5 nA.
     - lvt devices are used only in the threshold inverters and the latch, or
       at a length of at least 1 um. The sizer finds each node's level with
       EN low and sums the off-state leakage into ``views/pair_sizes.txt``.
     - ``tests/views.test`` checks the netlist for the lvt rule.
       ``tests/leakage.test`` compares the sizer's sum at tt and 27 C (22.7
       nA) with an operating point of the schematic (27.4 nA) within 35%.
       power_down_current in ``signoff run`` judges the extracted block.
     - Built. The row holds, and the 10 nA target is not met (pending row
       riot:target:power_down): the lvt PMOS of the latch and gain stages,
       which the specification requires, leak 22 nA.
   * - 8
     - The count follows the supply
     - minor
     - With the starving gates at the rails, the count moves by about +33% at
       1.1 V and -22% at 1.3 V against the 5% stretch row.
     - No fix yet, because a starving bias that does not follow the supply is
       a study for after the binding rows are met. The stretch row stays
       measured and is listed as unmet with its figure.
     - The drift bench.
     - Not built yet.
   * - 9
     - The low end of the range is resolved coarsely
     - minor
     - With a ratio near 53 and M = 1, the count at 200 nA is 1.5 to 3.5
       across corners, so 200 nA and 280 nA can give the same word. No row
       catches it because the top bench runs at 5 uA.
     - No circuit fix. The datasheet states the resolution at both ends of the
       range, and a wider count lets the sizer choose a larger M.
     - The resolution table of the datasheet.
     - Not built yet.
   * - 10
     - The CCO stalls at 200 nA
     - serious
     - A survey CCO with its discharge switches driven straight from the latch
       outputs stopped at 200 nA at 125 C at every process corner and at fs
       and 27 C. The switch sank the whole input current before the latch
       output could flip the other half of the latch.
     - Each discharge switch is driven by a NAND of the far latch output and
       EN, so a capacitor is discharged only after the latch has regenerated.
       Each charge switch is driven from the far latch output through one
       inverter, so the next switch turns on before the last one turns off,
       and a capacitor cannot be left at its threshold with both switches
       off.
     - ``bench/start_run.tcl``, run from ``tests/cco_sim.test``, starts and
       runs the CCO at 200 nA at every corner and temperature.
     - Fix built, and the start-and-run case passes at all 15 points.

Findings from the first laid-out CCO
------------------------------------

These came from runs of the first CCO on its extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 24 24 24 12

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix or reason for none
     - Covering test or run
     - Status
   * - 11
     - Linearity fails at the low supply end
     - serious
     - cco_sweep at 1.1 V and -40 C read 4.08% at ss, 4.71% at ss with the
       passives low and 6.77% at sf (``tclsh bench/crossings.tcl`` on the
       first CCO's extracted netlist, 23 Dec 2026). The 2/1 charge switch
       needed about 0.96 V of gate drive at 5 uA at sf and -40 C, which left
       the mirror copy in triode, and the loop delay was about 16 ns there.
     - Schmitt threshold stages, charge switches driven from the far latch
       output through one inverter, a charge switch sized to keep the copy
       saturated at 1.1 V, a mirror length sized from headroom, mismatch and
       drift, and a series native chosen over 1.1 to 1.3 V. The crossing
       cases that missed are kept as the row cco_linearity_low_supply.
     - ``make crossings`` (the table in the CCO guide, section Crossings of
       supply, process and passives), and cco_linearity_low_supply in
       ``signoff run``.
     - Fixed. The crossing table reads at most 1.55% (ss, -40 C, 1.2 V); sf reads at most 1.11%, and fs up to 3.50% at 125 C and 1.1 V beside the row at tt, ss and ff.
   * - 12
     - The CCO fills the area row
     - serious
     - The first CCO was 14558 um2 of the 15000 um2 for both oscillators.
     - The mirror is 4 um long now (768 um2 of mirror gate instead of
       3072 um2). The cell is drawn in four rows with two shared channels on
       metal 1, the MIMs over rows and channels alike, and spines beside the
       block. The sizer estimates the area beside the gate area.
     - signoff's cco.area_um2 (4997 um2), and ``tests/area.test`` for the
       estimate (4225 um2) against the drawn cell.
     - Fixed. The CCO leaves 10003 um2 of the area row for the rest of the
       pair.
   * - 13
     - Bias faults that no row reads
     - serious
     - Doubling the width of XD2, XRF or XTB left every signoff figure as it
       was, because they move only V(IIN).
     - The input operating point is the bench input_op in signoff, with the
       rows iin_voltage (0.15 to 0.6 V) and cascode_vds (at least 0.15 V) at
       every corner and temperature. Each survivor was run on a patched
       copy of the final CCO at all 18 corner and temperature points.
       Doubled XD2 fails cascode_vds on the extracted netlist (least Vds
       0.143 V at sf, -40 C, 5 uA against 0.222 V) and is a planted fault.
       Doubled XRF moves V(IIN) by at most 10 mV and doubled XTB by at most
       28 mV (least Vds 0.204 V), and both still pass. These two were run on
       the schematic, because the compact layout plan cannot draw their
       wider mirror row.
     - The fault replica_mirror_width in ``signoff run``; the patches of all
       three under ``tests/faults/``.
     - XD2 caught. XRF and XTB survive and are on the pending list.

Review of the mended CCO
------------------------

The mended CCO was read by a helper that had no part in it, hunting faults
by working cases through it with schematic runs at every corner, -40 to
125 C and 1.1 to 1.3 V. The IIN capacitance study found one more fault.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22

   * - No.
     - Finding
     - Severity
     - Fix or reason for none
     - Covering test or run, status
   * - R1
     - The trip points of the Schmitt stage in the device table were up to
       0.16 V low at the corners with a slow PMOS. The DC sweep jumped
       between the stage's two stable states (sf, -40 C, 1.1 V: 0.542 V in
       the table against 0.697 V on a slow ramp).
     - The characterisation ramps the input from 0 V to VDD in 100 us and
       fails an output that comes back above VDD/2 after its fall.
     - ``tests/char.test`` (trip-4b, and crosscheck-5 against a separate slow
       ramp at tt and 27 C). Fixed.
   * - R2
     - At fs, 125 C and 1.1 V the hysteresis is small, and when the next
       charge switch turns on, the sense node drops by about half of I R.
       The set input is then released while QB is still at 0.63 V, and the
       discharge switch of the capacitor that tripped conducts before the
       latch has fully flipped. The flip completes because Q is already
       high, also with 40 fF added on Q and QB.
     - minor. No fix yet. A symmetric Schmitt stage, or a wider feedback
       device, would give more hysteresis.
     - The crossing runs at fs and 125 C on the extracted netlist run
       cleanly. Open, on the pending list.
   * - R3
     - The first period after EN rises is short (3.85 against 6.01 us at tt,
       27 C, 200 nA), because the mirror gate starts at 0 V.
     - none. The window controller blanks the first clock period.
     - ``tests/iin_cap.test``. Not a fault.
   * - R4
     - The mirror output node is kicked to about -7 V for 2 ns at EN rise
       (-31 V on the first CCO), which is probably overstated by the
       simulator's model of a floating node.
     - minor. A defined level on the mirror output while EN is low would
       remove it.
     - Open, on the pending list.
   * - R5
     - EN pulsed low for 1, 5 and 50 ns at six phases of the period, at
       three corners.
     - none. All 54 runs recover within 0.5% of the steady period.
     - The reviewer's runs. Not a fault.
   * - R6
     - Both charge switches are on for 1 to 2 ns at each handover, so each
       ramp starts at about 0.1 V.
     - none. It acts as an offset of the threshold at every current.
     - The crossing table. Not a fault.
   * - R7
     - The feedback device could hold the output low after a discharge.
     - none. The lower trip point is at least 0.53 V, and with the sense
       node at 0 V the stack is off.
     - The reviewer's runs at every corner. Not a fault.
   * - R8
     - At 125 C and 200 nA at fs and ff the diode PMOS has only about 47 mV
       across it, so the copy carries more than the input.
     - minor. It bends the low end upward at fs (up to 3.50% at 1.1 V and
       125 C, given beside the row). ff stays under 1%.
     - The crossing table. Open, on the pending list.
   * - R9
     - The Schmitt stage draws crowbar peaks of 26 to 84 uA near each trip.
       The CCO takes 6.35 uA at 1 uA input at tt and 27 C and 14.2 uA at fs,
       125 C and 1.3 V, which leaves about 5.8 uA of the 20 uA pair limit
       for the ring clock at that point.
     - minor. The supply bench of the pair will judge it.
     - The supply bench. Open with the pair.
   * - R10
     - Power-down current.
     - none. 15.7 nA at tt, 27 C and 1.2 V (the row allows 100 nA).
     - The supply bench of the pair, when it exists.
   * - R11
     - A start-up burst can lift both capacitors past V+ at once. Both latch
       outputs are then high, both charge switches on and no discharge
       starts, so the CCO never runs (seen at 20 pF on IIN and 125 C).
     - A NAND of both gain-stage outputs discharges C1 in that state only,
       and the latch then resolves.
     - ``tests/cco_sim.test`` (cco-sim-both-tripped at tt 27 C, sf -40 C and
       fs 125 C: the CCO runs; the netlist without the fix does not start at
       tt 27 C). Fixed.

A second helper with no part in them read the damped cascode gate and the
tie-break of the latch afterwards, with schematic runs at ss and fs at
-40 C and 1.1 V, tt at 125 C, ff at 125 C and 1.3 V, and power-down at tt
and 27 C. It found no fault in the tie-break: the two gain-stage outputs were
never high together in normal running (0 ns over about 270 edges), and the
CCO left the both-tripped state within about 50 ns in every run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22

   * - No.
     - Finding
     - Severity
     - Fix or reason for none
     - Covering test or run, status
   * - R12
     - After EN rises, VK starts at 0 V and the cascode gate first reaches
       only half of VF, then creeps as the two MOS resistors slide towards
       subthreshold. At ss and fs, -40 C, 1.1 V and 5 uA, V(IIN) stays under
       0.15 V for 25 to 30 us. The frequency settles within 5 us, but only
       because the bench's sink does not depend on V(IIN) above about 60 mV.
     - minor. lvt resistors (still at least 1 um long), or a precharge of
       VK towards VF while EN is low, would speed it up.
     - The reviewer's runs. Open, on the pending list.
   * - R13
     - The damping resistance spreads about tenfold over the corners (about
       0.4 MOhm at ff, 1.3 V, 125 C, 4.4 MOhm or more at ss, 1.1 V, -40 C),
       so the lag-lead's pole and zero move by a decade.
     - minor. The same fix as R12; the 5 pF case was measured at tt, ss and
       ff at -40 and 125 C at 1.2 V only.
     - ``bench/iin_capacity.tcl`` at 1.2 V. Open, on the pending list.
   * - R14
     - The DC level of the cascode gate against VF, and power-down.
     - none. VF - VCG is 6 uV at ff, 1.3 V, 125 C, and the CCO draws
       27.1 nA in power-down at tt and 27 C with a 1 uA sink, the same with
       the lag-lead removed.
     - The reviewer's runs. Not a fault.

Second review of the plan
-------------------------

A second review of the plan was done by reading only, and nothing was
simulated for it. It raised three cases. The shortest simulation that could
show each case was run where the part exists, and only the CCO exists so far.

.. list-table::
   :header-rows: 1
   :widths: 4 28 40 16

   * - No.
     - Failing case
     - Rule
     - Status
   * - 1
     - A counter that wraps overflows at 1.1 V, where the count is highest,
       and reads a 5 uA input as about 1.3 uA.
     - The counter saturates at 2^W - 1. M is chosen from the largest count at
       5 uA over every corner and 1.1 to 1.3 V, with margin.
     - The counter in ``rtl/readout.v`` saturates (``tests/readout.test``,
       cases wrap, over, full and below), and the sizer chooses M from the
       count table measured on the extracted netlists (finding 16 below).
       The transistor-level words at 1.1 and 1.3 V are not run yet, on the
       pending list.
   * - 2
     - With the sensing device's capacitance on IIN, the replica bias loop can
       ring after EN releases IIN from 0 V and spoil the first count.
     - The port table of the CCO gives a largest capacitance on IIN, and the
       first count at 200 nA is checked. ``bench/iin_settle.tcl`` runs the
       schematic CCO at 200 nA, tt and 27 C from EN rising. Unloaded, every
       period is within 2% of the final one after 8.3 us. With 20 pF on IIN
       the periods swing between 3.9 and 14 us, and they settle only after
       40.6 us, longer than the one blanked clock period of 12.5 us.
       The cascode gate is now damped, and ``bench/iin_capacity.tcl`` finds
       that 5 pF settles within 12.5 us at tt, ss and ff at -40 and 125 C on
       the extracted netlist, while 10 pF does not.
     - The port table states 5 pF, kept by ``iin-cap-5pf``. 20 pF still
       misses and stays the known miss ``iin-cap-20pf``.
   * - 3
     - The window controller is specified with one window, but the proof bench
       needs two.
     - The controller clears on the rise of EN, blanks one period, counts M
       periods, raises DONE and holds the word while EN is low. The top bench
       counts the next M periods from the waveforms as its reference.
     - The controller is built and its sequence is tested on the RTL and the
       gate netlist (``tests/readout.test``). The top bench is not built yet,
       on the pending list.

Review of the top cell
----------------------

The top cell, its supply and pair benches and their post steps were read by
a helper that had no part in them, working cases through them with
schematic runs at every corner, -40 to 125 C and 1.1 to 1.3 V. The review
read the first version of the benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22

   * - No.
     - Finding
     - Severity
     - Fix or reason for none
     - Covering test or run, status
   * - T1
     - The supply post refused every run. CLK_OUT is high while EN is low,
       so each fall came before the rise of the same number, and with one
       measured period the 10% crossing fell outside the window.
     - serious. The swing crossings are now the first ones after the
       window opens, whatever level an output starts at.
     - ``tests/pair.test`` (supply-post, on a real run at tt and 27 C).
       Fixed.
   * - T2
     - The figure procedures and benches had no tests.
     - serious. Cases just past each limit, the ratio's sense, a stalled and
       a wobbling output, garbled and missing lines, and both posts on real
       runs.
     - ``tests/pair.test``. Fixed.
   * - T3
     - power_down_na and active_ua come from one run, so a failed transient
       voids both figures. With ENI tied to VDD the operating point needs
       ngspice's transient fallback.
     - minor. The plan's bench table gives both figures to one bench. Under
       the planted fault the transient still runs and the row fails as it
       should.
     - The fault enable_tied_high. Open, on the pending list.
   * - T4
     - After EN falls the ring's forced state ripples round at ring speed,
       and CLK_OUT can rise once more up to a clock period later. A short
       EN-low pulse leaves the first period after the restart short.
     - none in the circuit. The user guide of ``osc_pair`` asks for EN low
       for at least one slowest clock period before it rises again.
     - The reviewer's runs at tt and 27 C. Documented.
   * - T5
     - The first CCO edge comes 40 ns after EN rises and the first period is
       short, because the mirror starts at full gate drive.
     - none. The window controller blanks the first clock period, and the
       pair bench skips two CCO periods.
     - Not a fault.
   * - T6
     - The Schmitt stage's lower trip point was 70 mV at sf, -40 C and
       1.1 V with standard PMOS, which leaves little margin against
       mismatch.
     - minor. The two stacked PMOS are lvt devices of W/L 0.42/1. Single
       stage runs at the five process corners, three temperatures and 1.1
       to 1.3 V on 20 us and 1 us ramps then put the trip points between
       0.41 and 0.94 V.
     - The crossing runs of the pair bench. Fixed.
   * - T7
     - Nothing checked V(IIN) in power-down.
     - minor. The supply bench prints power_down_iin_v, and the project's
       row iin_power_down holds it within 50 mV of VSS.
     - iin_power_down in ``signoff run``. Fixed.
   * - T8
     - The power-down current passes only at the row's own corner (ff, 27 C
       314 nA; fs, 125 C 8.7 uA), and XTB leaks 4.8 nA at tt because its
       gate has no pull-down with EN low.
     - minor. The row is judged at tt and 27 C only. A pull-down on XTB's
       gate would remove 4.8 nA, which alone would not reach the 10 nA
       target.
     - Pending row riot:target:power_down.
   * - T9
     - The pending reasons of the top cell were stale, and the views' first
       line named the spec by its file name only.
     - minor. The pending list was renewed, and the first line now names
       ``tclsh bin/riot-sizer specs/sky130_1v2.tcl (make views)``.
     - ``tests/views.test`` (views-stamp). Fixed.

A second helper with no part in the design then read the final top cell,
its layout and LEF, the leakage sum and the user guide, with schematic and
extracted runs, and routed the LEF in OpenROAD.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22

   * - No.
     - Finding
     - Severity
     - Fix or reason for none
     - Covering test or run, status
   * - T10
     - The leakage sum takes a gate on a node that only leakage holds at
       0 V. XTB draws 4.8 nA at tt and 27 C where the sum counts 7.6 pA,
       and a small case with a PMOS follower under an off cut turns an lvt
       NMOS on at 3.97 uA against 7 pA summed. The sum lies under the
       operating point at every corner and temperature.
     - minor. The report and the guide call the sum a lower bound and quote
       operating points beside it. Marking such nodes as weak is not built.
     - ``tests/leakage.test`` (leakage-weak-node, a listed known miss).
       Open, on the pending list.
   * - T11
     - The clamp was checked at 1 uA only. With a 5 uA sink and W/L 1/1,
       V(IIN) fell to -51.7 mV at ss, 125 C, 1.2 V and -59.2 mV at 1.1 V.
     - minor. The clamp is W/L 2/1, and the supply bench takes a second
       operating point at 5 uA that iin_power_down also judges.
     - iin_power_down in ``signoff run``. Fixed.
   * - T12
     - Figures of the user guide did not match runs: the EN-low time (27
       against 29.7 us extracted), the upper trip point (0.94 V), the CK
       edge times (1 to 3 us), the pin positions and the wording on XTB.
     - minor. The guide was corrected with the runs named.
     - Fixed.
   * - T13
     - A fault could be counted as caught for the wrong reason, because a
       failed transient voids the power-down figure too (as T3).
     - minor. Under the planted fault the transient runs, the metal4 bar
       merges only ENI into VDD, and the pull-down's fight gives about 95%
       of the 160 uA.
     - The fault enable_tied_high and its comment. Open with T3.
   * - T14
     - Every LEF pin was INOUT.
     - minor. EN is INPUT, CCO_OUT and CLK_OUT are OUTPUT.
     - ``tests/draw.test`` (layout-classes cases) and the lef check.
       Fixed.
   * - T15
     - The real bench outputs of ``tests/pair.test`` were not committed,
       because logs are ignored.
     - minor. They are kept as text cases.
     - ``tests/pair.test``. Fixed.

Third round of the plan
-----------------------

A reviewer with no part in the plan read the requirements, the locked
table, the plan and the work items of the readout, the count drift, the
models and the datasheet, and checked them by hand calculation only. The
plan and the work items were changed before they were handed out. The table
keeps each finding with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22

   * - No.
     - Finding
     - Severity
     - Fix or reason for none
     - Covering test or run, status
   * - 14
     - The readout, the rows at hot, the drift bench and the model would
       take CI to about 71 minutes on 2 cores.
     - serious
     - Each work item gets a share of the remaining time, and benches are
       shortened by count before any corner is dropped.
     - The README's run-time table from a 2-core run. Open with the top
       bench.
   * - 15
     - A beta-multiplier bias for the clock spreads 4.3:1 over temperature,
       passives and supply before any MOS spread.
     - serious
     - A reference whose temperature terms cancel, and a check of the
       product of the spreads in the sizer.
     - The clock rows at the supply ends and the drift bench. Open, on the
       pending list.
   * - 16
     - M chosen with room for mismatch only lets a 10-bit count of 889
       predicted at M = 7 reach 1037 at a corner where the CCO prediction
       is 16.6% low, and the word sticks at 1023.
     - serious
     - The sizer takes the measured error of its count prediction at each of
       the 135 crossings from ``tech/count_table.tcl`` (``make
       count-table``, extracted) and 3 sigma at the cco_sigma limit, and
       keeps M times the bound at or below 2^W - 2. At 10 bits it chooses
       M = 7, a bound of 918.8 and a largest measured count of 739.4.
     - ``tests/periods.test`` (periods-width-10 checks every measured
       count at 10 bits against 1023, and periods-table-current that the
       table matches the sizing). Fixed in the sizer. The transistor-level
       words at the supply ends are open with the top bench.
   * - 17
     - Judged against a whole count of later periods, a perfect block
       already sits at the 1 LSB limit, and a start-up error of 1.5 LSB
       passes at four CCO phases in ten.
     - serious
     - The steady reference is the real-valued count of the later periods,
       and the start-up error is measured from edge times against 0.25 LSB.
     - The top bench. Open, on the pending list.
   * - 18
     - A model held to 10% cannot match a count of 50 to 100 within 1 LSB.
     - minor
     - The system bench judges the model's word against its own frequencies.
     - The models bench. Open, on the pending list.

Fourth round of the plan
------------------------

Measured runs showed that the transistor-level readout gives wrong words at
plausible simulator settings, so the plan moved DONE into the CCO domain and
made a setting something that must be admitted. A reviewer with no part in
the change read the plan, the readout and the two work items drafted from
it, and worked concrete cases through them without simulating. The table
keeps each finding with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22

   * - No.
     - Finding
     - Severity
     - Fix or reason for none
     - Covering test or run, status
   * - 19
     - At the cost of the only correct setting then measured (25.6 s per
       simulated microsecond), the top runs cannot fit the CI time.
     - serious
     - The settings study looked for a cheaper admitted setting and for the
       floor that holds the cost, and the other benches were shortened by
       count.
     - The settings study and its cost table in the top bench guide. No
       setting cheaper than the reference is admitted, and its cost is
       about ten times the 4 s target, so the top rows do not fit CI. Open,
       on the pending list.
   * - 20
     - A rule that compares every flip-flop edge's absolute time within
       1 ns rejects every setting, because two tolerances already differ by
       0.17% in frequency, 56 ns at the last counted edge.
     - serious
     - Each edge is compared with the clock, CCO or clear edge that caused
       it, in count, order and delay within 1 ns, with the word and both
       frequencies within 0.02%.
     - ``lib/riot/edges.tcl``, ``tests/edges.test`` and the settings study.
       Fixed. A gear run at a 0.2 ns step then gave every edge of the 1 ns
       reference but a clock 0.50% faster, so the frequency part of the
       rule is judged against a reference that is not converged. Open, on
       the pending list.
   * - 21
     - A steady reference taken from another run at other settings shifts
       the real-valued count by up to 0.18 LSB.
     - serious
     - The steady reference comes from later periods of the same run.
     - The top bench rows. Open, on the pending list.
   * - 22
     - A kept test of the pair and readout that fits 120 s sees little of
       the sequence, while both wrong-word modes come after the first clock
       edge.
     - serious
     - The kept test drives the readout alone from sources with the pair's
       edge rates and a 1.2 us clock, so the whole sequence fits in 4 us.
     - ``tests/settings.test``, which also runs a rejected setting and
       expects differences. With PWL sources the test passed two settings
       (trap at a 5 ns step with trtol 3, and with reltol 3e-4) that the
       whole pair rejects with a word of 255, because PWL corners are
       breakpoints that place timepoints on every edge. The sources are now
       tanh steps with no breakpoints, and the test rejects both. It also
       rejects ``gear5_klu``, which agreed with the reference on the whole
       pair at both corners, and moving the edges by 1 to 4 ps showed that a
       5 ns step decides the flip-flops on where the edges fall. No cheaper
       setting is admitted, so the test runs the reference setting and
       keeps ``gear5_klu``'s cases as listed misses. It took 110 s on an
       idle machine against its share of 120 s. Fixed.
   * - 23
     - At 200 nA the window can hold one CCO edge and no whole period, so a
       frequency measured inside it cannot be taken.
     - serious
     - At 200 nA the CCO frequency is measured over the CCO edges on either
       side of the window.
     - The 200 nA top rows. Open, on the pending list.

Review of the readout
---------------------

A helper with no part in the readout read ``rtl/readout.v`` and worked cases
through it with Icarus Verilog testbenches of its own, on the RTL and on a
gate netlist synthesised with ``rtl/synth.ys`` whose flip-flops checked
their timing at the figures of dfrtp_1 at ss, -40 C and 1.28 V and resolved
at random where a check failed. Those testbenches were not committed. The
first version it read raised DONE two clock periods after the gate closed;
it was replaced by the handshake while the review ran, and the review went
on with the second version.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22

   * - No.
     - Finding
     - Severity
     - Fix or reason for none
     - Covering test or run, status
   * - D1
     - In the first version, with a CCO slower than the clock the last count
       came after DONE: 12 and 23 of 150 random trials at a ratio of 0.95,
       42 and 75 at 0.8 (M = 1 and 3). The slowest CCO against the fastest
       clock changed the word from 0 to 1, 767 ns after DONE.
     - serious
     - DONE was first raised by a handshake through two clock flip-flops.
       Since the shorter read (D9 to D14) it is raised in the CCO domain:
       ``closed`` rises on the last count of a window that ``finished``
       marks as run to its end, and ``ready`` follows it one CCO edge later.
       A timeout 4 periods after the gate closes raises DONE for a stopped
       CCO. The word was final at DONE for ratios down to 0.52 in the first
       reviewer's sweeps and down to 0.5 in the second's.
     - ``tests/readout.test`` (done-final-slow-cco, on the RTL and the gate
       netlist, and stalled). Fixed.
   * - D2
     - With VDD rising while EN is high, no flip-flop sees an EN edge. Of 12
       random power-up states only one read the right word, and four had
       DONE high at once with words such as 249 or 254.
     - serious
     - none in the circuit. The readout guide asks for EN low while VDD ramps
       and says that the word and DONE mean nothing before the first EN rise.
       A power-on reset input was not added.
     - The reviewer's run. Documented.
   * - D3
     - An EN low pulse of 1.4 to 2.4 ns releases the reset of ``start``
       inside its recovery time, so the window runs again without a clear
       (word 40 with DONE high where 20 is right, in half the seeds). The
       ring's late edge landing on EN's rise gives ``start`` a pulse shorter
       than the reset needs, and a 1 ns high glitch on a low EN clears the
       held word.
     - serious
     - none in the circuit, since no asynchronous start survives arbitrary
       glitches. The readout guide asks for EN from a flip-flop and at least
       36 us of EN low before every rise.
     - The reviewer's gate-level runs. Documented.
   * - D4
     - The blank is one clock period. The gate opens at r2, 2.02 to 2.06
       clock periods after EN (12.8 us at the fastest clock, ff, 1.3 V,
       -40 C), while the CCO's input takes up to 12.5 us to settle with 5 pF
       on IIN, and 2% of a 5 uA count of 25.6 is half an LSB.
     - minor
     - Not fixed. A blank of two periods would cover it at the cost of one
       clock period a read. The top bench's first_count rows and the
       sensing-transistor repair will show whether it is needed.
     - The pair bench at 45 points (readout guide, section Sequence). Open,
       on the pending list.
   * - D5
     - A CCO that stops inside the window leaves two counts in the
       synchronizer, and if it starts again while EN is high the word moves
       after DONE. Nothing tells you that the timeout raised DONE.
     - minor
     - Not fixed. This lies outside the input range. A stall flag at a port
       would let your logic reject the word.
     - ``tests/readout.test`` (stalled, two counts low). Open, on the pending
       list.
   * - D6
     - The RTL clears the sequencer on EN's falling edge, the cells on EN low,
       so a simulation that holds EN low from time zero never clears.
     - minor
     - The readout guide asks for a falling EN edge in simulation.
       ``tests/cases/readout/readout_tb.v`` drives EN from X to 0.
     - Documented.
   * - D7
     - With a CCO edge inside the sampling aperture at both ends of the
       window the word can be off by 1 LSB plus at most twice the aperture
       times f_cco (1.00048 LSB in the reviewer's run).
     - none
     - Every asynchronous gate has this. The readout guide states it.
     - The reviewer's run. Not a fault.
   * - D8
     - The sizes file still named a flush of 2 periods after the handshake
       came in.
     - minor
     - It names the timeout of 4 periods now.
     - ``views/readout_sizes.txt``. Fixed.

Review of the shorter read
--------------------------

The readout was changed to raise DONE in the CCO domain, one CCO edge after
the last counted edge, instead of bringing ``closed`` back through two clock
flip-flops. A helper with no part in the change read ``rtl/readout.v`` and
worked concrete cases through it under Icarus Verilog on the RTL, on the old
handshake RTL and on gate netlists at M = 1 and 3, with the kit's functional
models and with a flip-flop model of its own that checks setup, hold,
recovery and removal at the figures of dfrtp_1 at ss, -40 C and 1.28 V and
resolves a failed check at random. About 9000 random-phase runs at CCO to
clock ratios of 50, 2, 1.1, 0.9 and 0.5 gave no DONE for a window cut short
by EN, no word that moved after DONE above a ratio of 0.5, and no count
other than the edges expected. Those testbenches were not committed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22

   * - No.
     - Finding
     - Severity
     - Fix or reason for none
     - Covering test or run, status
   * - D9
     - The change left four tests of ``tests/readout.test`` expecting DONE
       at r5 and r7. DONE now rises on the third CCO edge after r(2 + M),
       because the edge on r(2 + M) is still counted (15.24 us against r3 at
       15.00 us on the periods stimulus).
     - minor
     - The testbench prints the time DONE rises and the time the word last
       changed, and the tests expect DONE on the CCO edge after the last
       change (1 ns later on the unit-delay gates).
     - ``tests/readout.test`` (the done, done-m3, done-slow-cco,
       stalled, abort and after-close cases, on the RTL and the gates).
       Fixed.
   * - D10
     - DONE can rise while EN is low. EN falling after r(2 + M) but before
       DONE leaves ``finished`` set, and a CCO that runs on raises DONE up
       to three CCO edges later with the whole word (0.64 us after EN fell
       at a ratio of 50, 41.6 us at 0.9). The handshake never raised DONE
       once EN was low.
     - minor
     - Documented. The word is final whenever DONE rises, and the pair
       stops its CCO when EN falls, so in the block DONE stays low and the
       read is lost. Clearing ``closed`` on EN low would keep the old
       behaviour, but it changes the netlist that the settings study ran.
     - ``tests/readout.test`` (after-close and after-close-m3) and the
       readout guide. Open
       as documented behaviour.
   * - D11
     - EN falling within 3 ns of r(2 + M) breaks setup or hold of
       ``finished``, so DONE can rise for a window short by up to the setup
       time (0.017 counts at 5 MHz) or stay low after a full one.
     - none
     - An asynchronous EN always races the clock, and the word stays within
       the crossing's rounding.
     - The reviewer's timed gate runs. Not a fault.
   * - D12
     - EN low at power-up clears neither the word nor DONE. In 200 random
       power-up states with EN held low, DONE read high before the first EN
       rise in 105 with the CCO running. The first read after EN rose was
       right in all 200.
     - minor
     - The readout guide says that the word and DONE mean nothing before the
       first EN rise, whatever EN does while VDD ramps.
     - The reviewer's run. Documented.
   * - D13
     - The guide's cell count, its Tests section and D1's fix still
       described the handshake.
     - minor
     - Brought up to date (71 cells, 774.5 um2 at M = 1).
     - ``make readout`` and this table. Fixed.
   * - D14
     - The energy saved holds at 5 uA. ``ready`` costs one CCO period a
       read, about 20% of a read at a ratio of 1.04 and 40 kHz. The read
       ends 1.6 to 1.98 clock periods earlier than with the handshake at
       M = 1 and 5 uA, 35.6 to 44.0% of the read, and 9.3 to 32.8% at
       200 nA.
     - none
     - DONE taken from ``closed`` would save that CCO period, but it rises
       on the same edge as the last increment.
     - The reviewer's energy runs (40 CCO phases each). Not a fault.
   * - D15
     - The guides put r1 half a clock period after EN, and took the CCO's
       low-supply linearity at ss before the cascode settled.
     - minor
     - Guides corrected.
     - Pair bench at 45 points; two 5 uA runs to 30 us. Fixed.

Review of the top bench
-----------------------

A helper with no part in the top bench read ``rtl/readout.v``, both top
decks, the bench writer at the end of ``lib/riot/top.tcl``,
``bench/top_post.tcl``, ``lib/riot/window.tcl`` and the parts of
``lib/riot/edges.tcl`` that they use. Concrete cases were worked through
``riot::window::figures`` on records built by hand. The control sections of
``views/top.sp`` and ``views/top_low.sp`` were run in ngspice-45 with the
pair and the readout replaced by PWL sources for CLK_OUT, CCO_OUT, DONE, the
word and the timeout flip-flop, and ``bench/top_post.tcl`` read each of
those runs. The top bench itself was not run. The cases are kept in
``tests/top_review.test``. B1 to B5 each had a case that failed, and they
pass since the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22

   * - No.
     - Finding
     - Severity
     - Fix or reason for none
     - Covering test or run, status
   * - B1
     - A saturated word passes both count rows when the real-valued count
       lies within 1 LSB of 2^W - 1. A word of 255 against a count of 255.4
       reads 0.4 LSB. The plan asks the runs at the supply ends for a word
       below 2^W - 1, and the figures do not check it.
     - minor. The largest bound at W = 8 is 131.3, so no run of today's
       sizing comes near full scale.
     - ``riot::window::figures`` fails a word of 2^W - 1.
     - top-review-full-scale, top-review-saturated-far,
       top-review-below-full-scale, window-full-scale and
       window-below-full-scale pass. Fixed.
   * - B2
     - done_by_timeout is read from the last level of the timeout
       flip-flop, which rises on r(2 + M + CAP) whether or not ``ready``
       raised DONE first. A 200 nA run can last past that edge. In the
       stand-in of ``views/top_low.sp`` with 1.38 CCO periods a window, DONE
       rose at 54.2 us and the run ended at 93.5 us, past r7 at 77 us, so
       the post printed done_by_timeout = 1. A run without the timeout
       vector reports 0 instead of failing.
     - minor. No row judges the figure, but a true timeout at 200 nA
       cannot be told from a normal read.
     - The timeout is DONE's cause only when it rose before DONE's first
       rise, and a run without the timeout node fails.
     - top-review-timeout-after-ready, top-review-timeout-missing,
       top-review-timeout-raised, window-timeout, window-timeout-later and
       window-timeout-missing pass. Fixed.
   * - B3
     - No row of the project's sign-off files judges startup_error_lsb or
       any figure of ``top_low``. signoff runs only the benches that rows
       name, so ``top_low`` in ``signoff/osc_pair.toml`` never runs. The
       start-up bar of 0.25 LSB and the first count at 200 nA are therefore
       held nowhere.
     - serious. Plan findings 17 and 23 name these rows as their cover.
     - Rows of the project's own, startup_error_corners (at most 0.25 LSB)
       and first_count_low_end_corners, at every corner in
       ``signoff/osc_pair_full.toml``, outside CI.
     - top-review-rows-startup and top-review-rows-low-end pass. Fixed.
   * - B4
     - A DONE that falls after its first rise and rises again passes,
       because the figures look only at DONE's first rise and its last
       level.
     - minor. The readout holds DONE until the next EN rise, so a drop
       means a fault or a flip-flop that switched on a wrong edge.
     - A run in which DONE falls after its first rise fails.
     - top-review-done-drops and window-done-drops pass. Fixed.
   * - B5
     - A DONE raised on the same CCO edge as the last count passes when the
       bits settle before DONE crosses half the supply (0.5 ns before it in
       the case). The readout raises DONE one CCO edge after the last
       count, and the figures check only that no bit moves after DONE.
     - minor
     - A bit edge less than half a CCO period before DONE fails the run.
     - top-review-done-on-last-count, top-review-done-after-last-count,
       window-word-late and window-word-settled pass. Fixed.
   * - B6
     - The full sign-off file gives the top bench 120 minutes against about
       63 CPU minutes for its longest run (ss, -40 C, 88 us at 42.9 s a
       simulated microsecond in the top bench guide), and on the study's
       shared machine a run took about twice as long as on an idle core. A
       run whose DONE never rises goes on to the bound of 291.4 us, about
       12000 to 13700 CPU seconds, so it ends by signoff's time-out.
     - minor. A time-out fails the run, so no wrong design passes, but a
       right one can fail on a loaded machine.
     - Open. Set minutes from a timed run at ss, -40 C, as the plan asks of
       every bench.
     - Hand figures from the cost table. top-review-deck-no-done shows the
       failed measure of ``done_at`` and the post's failure on a stand-in.
       Open.
   * - B7
     - CCO edges exactly on r2 and r3 give a window of exactly 48 periods,
       and a word of 49 then reads 1.0000 LSB, the whole limit. Moving the
       CCO 1 ps either way across r2 and r3 changes no real-valued count by
       1e-5.
     - none. The word can take both edges only when each lies inside the
       first synchronizer flip-flop's aperture (finding D7).
     - none
     - top-review-edge-on-gate, top-review-edge-across-open and
       top-review-edge-on-close pass. Not a fault.
   * - B8
     - Runs that cannot be judged fail. A CCO that stops inside the window,
       with DONE from the timeout at r7, leaves no CCO rise after r3. A
       DONE that never rises fails the measure of ``done_at``, which the
       next line uses. A steady clock period 20% longer than the window's
       ends the run before r4. In each case ``bench/top_post.tcl`` exits
       with an error.
     - none. The run ends at DONE plus 1.1 clock periods and six CCO high
       or low times, which leaves at least about a tenth of a clock period
       and five CCO periods after r4 for a steady clock.
     - none
     - top-review-stall-in-window, top-review-deck-stall,
       top-review-deck-no-done and top-review-deck-short-steady pass. Not a
       fault.
   * - B9
     - DONE high at power-up and cleared by EN, CLK_OUT high when EN rises,
       supplies of 1.1 and 1.3 V read from ``v(vdd)``, and one or no CCO
       edge inside a 200 nA window all give the right figures.
     - none
     - none
     - top-review-deck-steady, top-review-deck-done-at-power-up,
       top-review-deck-supply-ends, top-review-supply-ends,
       top-review-low-single-edge, top-review-low-no-edge and
       top-review-deck-low-end pass. Not a fault.

The plan's findings that bear on the top bench stand as follows after the
review's fixes and the first top runs. Each is a section of "Design review
of the plan".

.. list-table::
   :header-rows: 1
   :widths: 20 50 20

   * - Plan finding
     - Covered now by
     - Status
   * - 14, CI time
     - The top bench runs outside CI only, from
       ``signoff/osc_pair_full.toml``, and CI keeps the readout count bench.
       The README's run-time table holds the 2-core time.
     - Open, on the pending list.
   * - 16, M chosen from predictions that miss
     - The sizer takes the measured error of the count table
       (``tests/periods.test``), the figures refuse a word of 2^W - 1 (B1),
       and ``signoff/osc_pair_ends.toml`` holds the supply-end runs. Of its
       four points only ff with high passives at 1.3 V and -40 C was run to
       the end (word 25, 0.41 LSB).
     - Open, on the pending list.
   * - 17, the first count judged against an integer
     - The figures take the real-valued steady count, and
       startup_error_corners holds the start-up error at 0.25 LSB at every
       corner outside CI. It misses at ff and fs at -40 C, where the clock's period
       walks with the CCO's phase (X1). The ring has no bias reference yet,
       so the bias settling check has nothing to hold.
     - Open, on the pending list.
   * - 19, the CI time cannot close at today's cost
     - The top bench guide's cost section and the README's run times. A top
       run at 5 uA takes about an hour of one core.
     - Open, on the pending list.
   * - 20, an admission rule that rejects every setting
     - ``riot::edges::compare`` and ``tests/edges.test``, which passed in
       this review (51 cases).
     - Fixed. The reference's own step error is open on the pending list
       (``riot:study:top_reference_step``).
   * - 21, a steady reference from another run is biased
     - The deck runs on past DONE for M clock periods, and the figures take
       the steady count from r(2 + M) to r(2 + 2M) of the same run, in
       every top run of the top bench guide.
     - Fixed.
   * - 22, a kept settings test that sees little of the sequence
     - ``tests/settings.test``, not run in this review.
     - Fixed, as the fourth-round table states.
   * - 23, count_error unmeasurable at 200 nA
     - ``riot::window::frequency`` takes the nearest CCO edges on either
       side of the window. The six 200 nA runs of the top bench guide
       measured count_error_lsb at every point, from 0.0112 to 0.7620 LSB.
     - Fixed for the measure. The 200 nA row runs outside CI.

Findings of the top bench runs
------------------------------

The first runs of the top bench on the extracted pair found one fault of
the pair itself. The clock of the extracted ``osc_pair`` does not keep a
steady period while the CCO runs, so the first window and the steady
periods after it count different real-valued numbers of CCO periods.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22

   * - No.
     - Finding
     - Severity
     - Fix or reason for none
     - Covering test or run, status
   * - X1
     - At ff, -40 C and 5 uA the clock periods of the extracted pair run
       8.115, 8.124 and 7.988 us one after another, while the CCO keeps
       4.3028 MHz to within 0.002% in each. The extracted ring clock alone
       runs 8.0124 us in every period (at 1 ns and at 0.1 ns largest step),
       and the schematic pair 7.1748 us in every period, so the period moves
       only where the layout's parasitic capacitance couples the CCO into
       the ring. The CCO's phase at each slow ring edge walks from period to
       period (34.37 CCO periods a clock period), and so does the period.
       At ff, 125 C the count is 38.998, the phase repeats, and the three
       periods agree to 0.1 ns. The window then counts up to 0.79 LSB more
       or less than the steady periods after it (startup_error_lsb 0.5466
       at tt, -40 C, 0.4905 at tt, 125 C, 0.5825 at ff, -40 C, 0.4988 at ff, 27 C, 0.7867 at fs, -40 C and 0.3489 at
       ff with high passives, 1.3 V, -40 C), against the project's own
       0.25 LSB. first_count still holds, at 0.9242 LSB at fs, -40 C. The
       same walk moves every read by that much, so it is a noise floor of
       the count, not a start-up error.
     - serious. The first count's margin at fs, -40 C is 0.08 LSB.
     - Open. Keep the ring's timing nodes away from the CCO's switching
       nets in the layout, or shield them, and make the ring's edges less
       sensitive to injected charge. The run of the pair alone shows the
       period's movement, so a cheap bench of the pair at 5 uA that prints
       the spread of several clock periods can cover the mend.
     - The top runs of the results table in the top bench guide, the
       pair runs of this finding (one ngspice run of the pair bench's deck
       at 5 uA with five clock rises, extracted and schematic, ff, -40 C)
       and the clock bench's deck with seven clock rises. Open, on the
       pending list.

