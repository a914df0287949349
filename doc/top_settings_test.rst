Simulator setting test
======================

The top bench runs the extracted ``osc_pair`` and the synthesised readout
in one ngspice run. At plausible simulator settings the readout's
flip-flops switch on the wrong clock edge and give a wrong word without any
error, so the top bench may use only a setting admitted against a fine
reference run. ``tests/settings.test`` keeps the admitted setting honest in
every CI run. It drives the readout alone from sources with the pair's edge
rates, runs it at the admitted setting and compares its flip-flop edges with
a committed record of the reference run.

The setting under test is the variable ``setting`` at the top of
``tests/settings.test``. It names a row of the settings table in
``lib/riot/top.tcl`` and is ``trap5_klu`` until the settings study admits
one. The same file names ``rejected``, a coarse setting that the test runs
to show that the comparison can fail.

Comparison
----------

``lib/riot/edges.tcl`` reads the wrdata file of a run and takes every edge
of a node where it crosses half the supply, once it has gone on past 60% of
the supply (rising) or 40% (falling). Each edge is given a cause, the latest edge before it among the clock,
CCO or clear edges that can move that node. A setting agrees with the
reference when all of the following hold:

* Every flip-flop output and DONE has the same edges in count and order, each
  after the same cause (the same node, sense and edge number).
* The delay of each edge from its cause differs by at most 1 ns.
* The word is the same, and every bit ends within 10% of a rail.
* The frequencies of CCO_OUT and CLK_OUT over the counted part of the run
  differ by at most 0.02%.

Absolute edge times are not compared, because a small frequency difference
adds up over a run. The record starts 100 ns into the run, 50 ns after EN
rises. The readout's power-up state comes from whichever operating point a
setting finds, and EN's clear makes it the same. The first runs at the
reference and at ``trap5_klu`` came up with ``finished``, ``timeout``,
``sync2``, ``closed``, WORD6 and WORD7 in opposite states.
Every node must lie within 10% of a rail at that time.

Stimulus
--------

The deck holds ``views/readout.spice`` with the kit's
``sky130_fd_sc_hd`` cells at tt, 27 C and 1.2 V, as instance XRO. EN,
CLK_OUT and CCO_OUT are PWL sources that ramp linearly through each edge at
the pair's 10-90% times. The clock is scaled down to a 1.2 us period so that
the whole sequence fits in 4 us.

.. list-table::
   :header-rows: 1
   :widths: 14 40 32

   * - Source
     - Edges (50% points)
     - 10-90% rise and fall
   * - EN
     - rises at 50 ns
     - 0.963 and 0.571 ns
   * - CLK_OUT
     - high at the start, falls at 200 ns, rises at 0.35, 1.55, 2.75 and
       3.95 us (r1 to r4), high for 0.4 of each period
     - 3.28 and 9.62 ns
   * - CCO_OUT
     - 3.962 MHz from a first rise at 131 ns, high for 0.491 of each period
     - 0.963 and 0.571 ns

With M = 1 the gate is open from r2 to r3 and holds 5 CCO rises, against a
real-valued count of 4.754. Every CCO rise lies at least 33 ns from every
clock rise, so no CCO edge meets a gate edge. DONE rises at 3.413 us, on the
CCO rise after the one that takes the last count.

The rates and the CCO frequency come from a one-off run of the extracted
pair (``build/extracted/osc_pair.spice`` after ``make all`` and ``signoff
extract signoff/osc_pair.toml osc_pair``) at tt, 27 C, 1.2 V with a 5 uA
sink on IIN, EN rising at 1 us and 50 fF on each output, over 21 us at gear,
0.1 ns largest step, reltol 1e-4 and trtol 1. The CCO figures are means over
the 78 CCO edges after 1.5 us and the frequency is taken from 10 to 21 us.
That run held one clock rise and two clock falls. The clock's high time was
4.885 us of a period of about 12.1 us.

Reference
---------

``tclsh bench/readout_reference.tcl`` runs the deck at the reference
setting (gear, 1 ns largest step, reltol 1e-4, trtol 1) and writes
``tests/cases/settings/readout_reference.rec``. Run it again whenever
``views/readout.spice``, the stimulus in ``bench/readout_edges.tcl`` or the
kit changes, and commit the new record with its cause.

The test also checks the reference and the candidate against the stimulus
by hand. The word must equal the count of CCO rises between r2 and r3 and be
the real-valued count rounded down or up. DONE must rise exactly once, after
the CCO rise that takes the last count and within 5 ns of the next one.

Results
-------

Each setting of the study's candidate list was run once on the deck, two
runs at a time on a shared 8-core machine under a load of about 10 (commit
"Keep the top bench's setting honest with the readout alone on the pair's
edge rates, against a committed reference run"). The times are wall times
of ngspice for the 4 us run and will be shorter on an idle core.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 50

   * - Setting
     - Wall time
     - Per simulated us
     - Against the reference
   * - reference
     - 85.6 s
     - 21.4 s
     -
   * - trap1_klu
     - 69.3 s
     - 17.3 s
     - agrees
   * - trap5_klu
     - 47.7 s
     - 11.9 s
     - agrees
   * - trap5_klu_trtol7
     - 26.4 s
     - 6.6 s
     - the gate opens on the falling clock edge after r1 and the word
       reads 8
   * - trap10_klu_trtol7
     - 25.6 s
     - 6.4 s
     - ``periods_1`` and the gate switch on the falling clock edge after
       r1, the word reads 3 and DONE never rises
   * - trap5_klu_reltol3
     - 22.6 s
     - 5.6 s
     - the gate closes on the falling clock edge after r2 and the word
       reads 2
   * - gear20_reltol3
     - 32.0 s
     - 8.0 s
     - the whole clock domain switches one falling clock edge early

The delays of ``trap1_klu`` and ``trap5_klu`` differ from the reference's by
at most 6 ps. Because CLK_OUT and CCO_OUT are ideal sources here, the
frequency rule cannot fail in this test and is exercised only by the
comparison's own tests in ``tests/edges.test``.

The CI test runs ``trap5_klu`` and ``trap5_klu_reltol3``. Two runs of
``tclsh tests/all.tcl`` with ``settings.test`` on the same machine took 88 s
and 63 s in all, against a CI share of 120 s on one core. With ``trap1_klu`` admitted
it would take about 92 s at the times above.
