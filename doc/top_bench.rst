Top bench
=========

The top bench runs the extracted ``osc_pair`` and the synthesised readout
(``views/readout.spice`` on the kit's ``sky130_fd_sc_hd`` cell subcircuits)
in one ngspice run, so that the word is read from transistor-level
flip-flops counting the real oscillator outputs. The readout's flip-flops
decide on every CCO edge, and plausible simulator settings make them switch
on the wrong clock edge and give a wrong word without any error. The top
bench therefore runs only at a setting admitted against a fine reference
run, and a short test keeps that setting honest in every CI run.

Deck
----

``tclsh bench/top_study.tcl`` writes and runs the deck of one study run
into a folder of its own, with one ngspice thread. The deck holds:

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Element
     - Value
   * - XDUT
     - ``osc_pair`` from the netlist given (``build/extracted/osc_pair.spice``
       after ``make all`` and ``signoff extract signoff/osc_pair.toml
       osc_pair``)
   * - XRO
     - ``readout`` from ``views/readout.spice`` (W = 8, M = 1), EN, CLK_OUT
       and CCO_OUT of the pair, supplied from VDD
   * - VDD
     - 1.2 V
   * - VEN
     - 0 V, rising to VDD from 1 us to 1.01 us
   * - ISINK
     - 5 uA out of IIN (200 nA with 5 pF on IIN for the low-end run)
   * - CCCO, CCLK
     - 50 fF on CCO_OUT and on CLK_OUT

The deck saves only EN, CLK_OUT, CCO_OUT, DONE, WORD0 to WORD7 and the
readout's twelve inner flip-flop outputs, and writes them with ``wrdata``.
``tclsh bench/top_compare.tcl -vdd 1.2 REFERENCE CANDIDATE ...`` reads those
files and compares each candidate with the reference. The simulator
settings are the table in ``lib/riot/top.tcl``.

Admitting a setting
-------------------

``lib/riot/edges.tcl`` takes every edge of a node where it crosses half the
supply, once it has gone on past 60% of the supply (rising) or 40%
(falling). Each edge is given a cause, the latest edge before it among the
clock, CCO or clear edges that can move that node. A setting agrees with the
reference when all of the following hold:

* Every flip-flop output and DONE has the same edges in count and order, each
  after the same cause (the same node, sense and edge number).
* The delay of each edge from its cause differs by at most 1 ns.
* The word is the same, and every bit ends within 10% of a rail.
* The frequencies of CCO_OUT and CLK_OUT over the counted part of the run
  differ by at most 0.02%.

Absolute edge times are not compared, because a 0.17% frequency difference
between two tolerances is already 56 ns at the last counted edge. The record
of a top run starts 25 ns after EN rises. The readout's state with EN low
comes from whichever operating point a setting finds, and EN's clear makes
it the same, while the CCO's first edge comes about 40 ns after EN.

A setting is admitted only when it agrees with the reference at tt, 27 C
and at ss (passives high), -40 C, the fastest and the slowest clock of the
study.

Settings study
--------------

The reference is gear with a largest step of 1 ns, reltol 1e-4 and trtol 1.
Every run below is one run of ``bench/top_study.tcl`` on the extracted
``osc_pair`` of commit "Raise DONE in the CCO domain one CCO edge after the
last counted edge", at 5 uA, EN rising at 1 us, up to 46 us at tt and 76 us
at ss. The runs shared an 8-core machine with 10 to 13 other ngspice runs,
so the wall times are about twice those of an idle core. The CPU time was
taken for the later runs only.

The first table holds the runs at tt, 27 C (46 us, the sequence ends near
38.3 us), the second those at ss with high passives, -40 C (76 us, the
sequence ends near 62.9 us). Each names the setting, its word, the time
DONE rose, the timepoints ngspice counted (rejected ones in brackets), the
Newton iterations, and the verdict with the first differences. KLU is
ngspice's ``klu`` option. The words at tt and ss agree with the count table
(47.8 and 68.9 predicted with the measured error).

.. list-table:: tt, 27 C
   :header-rows: 1
   :widths: 16 22 6 8 14 9 25

   * - Setting
     - Method, step, reltol, trtol
     - Word
     - DONE
     - Timepoints
     - Iterations
     - Verdict
   * - reference
     - gear, 1 ns, 1e-4, 1
     - 48
     - 38.328 us
     - 173794 (43428)
     - 544065
     - reference (f_cco 3.96614 MHz, f_clk 82.6216 kHz)
   * - reference_fine
     - gear, 0.2 ns, 1e-4, 1 (40 us)
     - 48
     - 38.360 us
     - 287482 (33365)
     - 719817
     - every edge agrees with the reference; f_cco 0.088% low and f_clk
       0.50% high against it
   * - gear5_klu
     - gear, 5 ns, 1e-4, 1, KLU
     - 48
     - 38.333 us
     - 160885 (48920)
     - 543820
     - admitted
   * - gear10_klu
     - gear, 10 ns, 1e-4, 1, KLU
     - 48
     - 38.337 us
     - 161618 (49691)
     - 561870
     - rejected: every edge agrees, f_cco 0.0239% low
   * - trap1_klu
     - trap, 1 ns, 1e-4, 1, KLU
     - 48
     - 38.342 us
     - 137259 (32534)
     - 445318
     - rejected: every edge agrees, f_cco 0.0389% and f_clk 0.0290% low
   * - trap5_klu
     - trap, 5 ns, 1e-4, 1, KLU
     - 48
     - 38.336 us
     - 118541 (36815)
     - 435473
     - rejected: every edge agrees, f_cco 0.0215% low
   * - trap5_klu_trtol3
     - trap, 5 ns, 1e-4, 3, KLU
     - 255
     - 23.300 us
     - 80905 (23998)
     - 355169
     - rejected: sync1 and sync2 toggle 8 and 12 times, ``closed`` rises
       after CCO edge 90 instead of 148
   * - trap5_klu_reltol3e4
     - trap, 5 ns, 3e-4, 1, KLU
     - 255
     - 17.755 us
     - 80254 (23798)
     - 344360
     - rejected: sync1 and sync2 toggle 6 times each, ``closed`` rises
       after CCO edge 67
   * - trap5_klu_trtol7
     - trap, 5 ns, 1e-4, 7, KLU
     - 255
     - 18.503 us
     - 60382 (17924)
     - 305093
     - rejected: the gate falls on r2, sync1 and sync2 toggle 10 and 16
       times
   * - trap10_klu_trtol7
     - trap, 10 ns, 1e-4, 7, KLU
     - 166
     - 8.419 us
     - 60643 (18889)
     - 324961
     - rejected: ``seen`` rises before any clock edge, the gate opens on r1
   * - trap20_klu_trtol7
     - trap, 20 ns, 1e-4, 7, KLU
     - 17
     - 8.164 us
     - 60296 (18996)
     - 335027
     - rejected: ``seen`` rises before any clock edge, the gate never opens

.. list-table:: ss (passives high), -40 C
   :header-rows: 1
   :widths: 16 22 6 8 14 9 25

   * - Setting
     - Method, step, reltol, trtol
     - Word
     - DONE
     - Timepoints
     - Iterations
     - Verdict
   * - reference
     - gear, 1 ns, 1e-4, 1
     - 70
     - 62.925 us
     - 271059 (67577)
     - 845658
     - reference (f_cco 3.42785 MHz, f_clk 49.5806 kHz)
   * - gear5_klu
     - gear, 5 ns, 1e-4, 1, KLU
     - 70
     - 62.921 us
     - 250717 (77273)
     - 875472
     - agrees
   * - trap1_klu
     - trap, 1 ns, 1e-4, 1, KLU
     - 69
     - 62.662 us
     - 211028 (47394)
     - 680907
     - rejected: the gate's fall reaches the CCO domain one CCO edge
       earlier (``closed`` after CCO edge 211 against 212), so the word
       reads 69
   * - trap5_klu
     - trap, 5 ns, 1e-4, 1, KLU
     - 70
     - 62.925 us
     - 180394 (54372)
     - 696056
     - agrees

No setting cheaper than the reference is admitted, so the top bench must
run at the reference setting itself. ``gear5_klu`` agreed with the
reference on the whole pair at both corners. It differs from the reference
only in its largest step and in KLU, and it takes about as many iterations,
because with trtol 1 the truncation error and not the step limit sets the
step. The kept test below then rejected it: on the readout deck driven
without breakpoints it reads a word of 8 against 5, and with the edges
moved by 1 to 4 ps it agreed on only two of five decks. Its agreement on the
pair therefore says only where two runs happened to put their timepoints.
``trap1_klu`` agreed on every one of those decks and flipped no flip-flop on
the pair at tt, but its CCO ran 0.0389% and its clock 0.0290% slow there,
past the 0.02% rule, and at ss the shift of both oscillators over 62 us
moved the CCO edge nearest the gate's close to its other side, so the word
read 69 against 70. Both words are the real-valued count rounded down or
up, but the rule compares the word. ``trap5_klu`` flipped no flip-flop at
either corner on the pair, ran 0.0215% slow at tt and agreed on three of
the five readout decks. The trap settings show the same small shift of both
oscillators against gear.

A finer reference, gear with a 0.2 ns largest step (reltol 1e-4, trtol 1,
40 us at tt, 3290 s CPU), gave every flip-flop edge and the word of the
1 ns reference, but its clock ran 0.50% faster and its CCO 0.088% slower.
Against it every setting of the table that flipped no flip-flop, the 1 ns
reference included, differs by 0.05 to 0.09% in f_cco and 0.50 to 0.52% in
f_clk, while no edge differs. The ring clock is not converged at a 1 ns
step, so the frequency part of the rule measures the reference's own step
error more than the candidate's. Whether 0.2 ns is converged was not
checked. The edges, their causes
and the word separate the settings. The count is M * f_cco / f_clk inside
one run, so a 0.5% error of both frequencies' ratio moves a count of 48 by
about 0.24.

Settings that were already rejected at tt were stopped at ss.

Cost of a simulated microsecond
-------------------------------

The target of about 4 s per simulated microsecond on the extracted pair at
5 uA is not reached. The floor of a setting that keeps the flip-flops right
is set by two things that the settings cannot change.

* The pair sets the count of timepoints. The pair alone (the same deck
  without the readout, ``trap5_klu``, tt, 27 C, 16 us) took 2375 timepoints
  a microsecond, 31% of them rejected, against 2577 for the pair with the
  readout. Of the 434 accepted timepoints of one CCO period, about 85% lie
  in two windows of about 25 ns around the CCO's switching events, where the
  steps fall to 0.02 to 0.08 ns. With trtol 7 the pair alone still took 1260
  a microsecond, and every setting with trtol 7 gave wrong words.
* The readout sets the cost of a timepoint. Each Newton iteration loads
  every device, and the readout's 850 transistors are six times the pair's
  133. The pair alone cost 0.31 ms of device loading an iteration and the
  pair with the readout 4.2 ms, both under the study's load.

KLU and trap against gear give the only safe gains seen, about 1.3 times
each. A larger largest step gives nothing once trtol is 1, because the
truncation error and not the step limit sets the step: on the readout alone
``trap10_klu`` and ``trap20_klu`` cost as much as ``trap5_klu``. Looser
charge tolerances (chgtol 1e-13 and 1e-12) and trtol 3 with a 10 ns step
flipped flip-flops. reltol 3e-4 gave no difference on the readout alone
and about 11% less time. ``bypass=1`` changed nothing in the time.

The table gives the cost of each run in CPU seconds of ngspice (user time)
per simulated microsecond, with the run's Newton iterations per simulated
microsecond, which do not depend on the machine's load. The short
``gear5_klu`` runs ran 11 us (EN rising at 1 us) while the machine carried
six other ngspice runs on its eight cores, so no core was shared. The others
are the study's runs above, which shared the machine with 10 to 13 runs and
read high in CPU time. The iterations give the better comparison, at about
3.5 to 4 ms each on an unshared core of this machine.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 14

   * - Run
     - Simulated
     - CPU time
     - Per simulated us
     - Iterations per us
   * - gear5_klu, tt, 27 C, 5 uA
     - 11 us
     - 467 s
     - 42.5 s
     - 10640
   * - gear5_klu, ff (passives low), -40 C, 5 uA
     - 11 us
     - 518 s
     - 47.1 s
     - 13305
   * - gear5_klu, tt, 27 C, 5 uA
     - 46 us
     - 1881 s
     - 40.9 s
     - 11822
   * - gear5_klu, ss (passives high), -40 C, 5 uA
     - 76 us
     - 3257 s
     - 42.9 s
     - 11519
   * - reference, tt, 27 C, 5 uA
     - 46 us
     - not taken
     -
     - 11828
   * - trap5_klu, ss, -40 C, 5 uA, shared
     - 76 us
     - 2852 s
     - 37.5 s
     - 9159
   * - trap5_klu, tt, 27 C, 200 nA and 5 pF on IIN, shared
     - 46 us
     - 191 s
     - 4.1 s
     - 1002
   * - pair alone, trap5_klu, tt, 27 C, 5 uA, shared
     - 16 us
     - 49 s
     - 3.1 s
     - 8550

The reference took 11828 iterations a microsecond at tt and 11127 at ss,
and ``gear5_klu``, with as many iterations, cost 41 to 47 CPU seconds a
microsecond at 5 uA on this machine. The reference's own CPU time was not
taken, and without KLU each iteration costs somewhat more. A simulated
microsecond at the setting the top bench must use therefore costs about 40
to 50 CPU seconds, about ten times the target of 4 s. ``trap1_klu``, the
cheapest setting that flipped no flip-flop on any deck, took 9681
iterations a microsecond at tt, only 18% fewer. At 200 nA the CCO switches
25 times less often and a microsecond costs about a tenth.

Kept test of the setting
------------------------

``tests/settings.test`` keeps the admitted setting honest in CI. It drives
the readout alone from sources with the pair's edge rates, runs it at the
admitted setting and compares its flip-flop edges with a committed record
of the reference run. The setting under test is the variable
``setting`` at the top of the file, now ``reference``, because no cheaper
setting is admitted. The same file names
``rejected``, now ``trap5_klu_trtol3``, a setting that the whole pair
rejects and that the test also runs to show that the comparison fails on it,
and ``candidate``, now ``gear5_klu``, which agreed with the reference on the
whole pair but not on this deck. The three cases that run the candidate are
listed known misses, which CI runs without gating (see Results).

Stimulus
~~~~~~~~

The deck holds ``views/readout.spice`` with the kit's cells at tt, 27 C and
1.2 V, as instance XRO. EN, CLK_OUT and CCO_OUT are behavioural (B) sources.
Each is the sum of one tanh step per edge, centred on the edge's 50% time,
with a time constant of the 10-90% time divided by ln 9. The clock is scaled
down to a 1.2 us period so that the whole sequence fits in 4 us.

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

The sources must set no breakpoints. The pair's outputs get none, so the
simulator can step across their edges, and the flip-flops' errors at coarse
settings can come from such steps. The earlier form of this deck used PWL
sources, whose corners are breakpoints that place a timepoint at the start
and at the end of every edge. That form passed ``trap5_klu_trtol3`` and
``trap5_klu_reltol3e4``, which the whole pair rejects with a word of 255
(Design review, finding 22). The readout-alone figures in the sections
above were taken with the PWL form.

The test checks the stimulus in ngspice. It runs the three sources alone,
each into 1 kohm, at a fixed 10 ps largest step over the 4 us and measures
every edge. Every 50% time must lie within 3 ps of the stimulus and every
10-90% time within 3 ps of its rate. The run may take no more than 20
timepoints beyond stop / step, because in a circuit that holds no charge
only breakpoints add timepoints. In the test runs timed below the worst
50% time read 0.46 ps off, which is the rounding of ngspice's ``meas`` to
7 digits, the worst 10-90% time read 0.15 ps off (a CCO fall), and the run
took 400008 timepoints. The PWL form took 400262, and the test runs it too to
show that the count finds breakpoints.

With M = 1 the gate is open from r2 to r3 and holds 5 CCO rises, against a
real-valued count of 4.754. Every CCO rise lies at least 33 ns from every
clock rise, so no CCO edge meets a gate edge. The record starts 100 ns into
the run, 50 ns after EN rises.

The rates and the CCO frequency come from a one-off run of the extracted
pair at tt, 27 C, 1.2 V with a 5 uA sink on IIN, EN rising at 1 us and
50 fF on each output, over 21 us at gear, 0.1 ns largest step, reltol 1e-4
and trtol 1. The CCO figures are means over the 78 CCO edges after 1.5 us
and the frequency is taken from 10 to 21 us. That run held one clock rise
and two clock falls, and the clock's high time was 4.885 us of a period of
about 12.1 us.

Reference
~~~~~~~~~

``tclsh bench/readout_reference.tcl`` runs the deck at the reference
setting and writes ``tests/cases/settings/readout_reference.rec``. Run it
again whenever ``views/readout.spice``, the stimulus in
``bench/readout_edges.tcl`` or the kit changes, and commit the new record
with its cause. The committed record came from one such run, which took
85.6 s (21.4 s per simulated us). It reads a word of 5, and DONE rises at
3.4131 us, on the CCO rise after the one that takes the last count.

A one-off run of the same deck at gear with the largest step cut to
0.2 ns (reltol 1e-4, trtol 1, 211 s CPU) agreed with the record, and every
edge's delay from its cause lay within 3 ps of the record's.

The test also checks the reference and the candidate against the stimulus.
The word must equal the count of CCO rises between r2 and r3 and be the
real-valued count rounded down or up. DONE must rise exactly once, after the
CCO rise that takes the last count and within 5 ns of the next one.

Results
~~~~~~~

``tclsh bench/readout_settings.tcl SETTING ...`` runs the deck at each
setting in turn, compares it with the committed record and prints the
differences. The table below comes from three such runs at once, with
``reference trap5_klu_trtol3 trap5_klu_reltol3``, ``trap1_klu
trap5_klu_reltol3e4 gear20_reltol3`` and ``gear5_klu gear10_klu trap5_klu
trap5_klu_trtol7``, on a shared 8-core machine with a load average of 3 to
4. The times are CPU times of ngspice, and each wall time was within 0.5 s
of its CPU time.

.. list-table::
   :header-rows: 1
   :widths: 24 12 14 50

   * - Setting
     - CPU time
     - Per simulated us
     - Against the reference
   * - reference
     - 120.2 s
     - 30.0 s
     - agrees (a second run)
   * - trap1_klu
     - 84.7 s
     - 21.2 s
     - agrees
   * - gear5_klu
     - 71.8 s
     - 18.0 s
     - ``sync2``, ``closed`` and ``ready`` rise one CCO edge early, so
       DONE rises one CCO edge early, and the word reads 8
   * - gear10_klu
     - 67.9 s
     - 17.0 s
     - ``periods_0`` toggles 7 times against 4, the gate opens after r3
       against r2, DONE never rises and the word reads 5
   * - trap5_klu
     - 52.0 s
     - 13.0 s
     - agrees
   * - trap5_klu_reltol3e4
     - 35.9 s
     - 9.0 s
     - ``periods_0`` toggles 9 times against 4, the gate never opens and
       the word reads 1
   * - trap5_klu_trtol7
     - 31.0 s
     - 7.8 s
     - the gate toggles 4 times against 2, DONE never rises and the word
       reads 7
   * - trap5_klu_trtol3
     - 30.5 s
     - 7.6 s
     - the gate opens 1.2 us late, as r3 rises, DONE never rises and the
       word reads 0
   * - gear20_reltol3
     - 29.9 s
     - 7.5 s
     - the gate opens after r1 against r2, DONE rises ahead of ``ready``
       and the word reads 0
   * - trap5_klu_reltol3
     - 26.5 s
     - 6.6 s
     - the gate opens after r3 against r2, DONE never rises and the word
       reads 3

Whether a setting with a 5 ns or 10 ns largest step agrees depends on where
the edges fall between its timepoints. ``bench/readout_settings.tcl -shift``
moves every edge of the stimulus later, and the decks it writes with shifts
of 1 to 4 ps were run at six settings. Each cell gives ``agrees`` or the
word read. A word of 5 that does not agree has other edges that differ.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 12 12

   * - Setting
     - 0 ps
     - 1 ps
     - 2 ps
     - 3 ps
     - 4 ps
   * - trap1_klu
     - agrees
     - agrees
     - agrees
     - agrees
     - agrees
   * - gear5_klu
     - 8
     - agrees
     - agrees
     - 6
     - 6
   * - trap5_klu
     - agrees
     - agrees
     - agrees
     - 5
     - 32
   * - gear10_klu
     - 5
     - 7
     - 5
     - 5
     - 1
   * - trap5_klu_trtol3
     - 0
     - 3
     - 1
     - 0
     - 255
   * - trap5_klu_reltol3e4
     - 1
     - 5
     - 4
     - 1
     - 1

A first version of this deck wrote the edge times to 7 digits, up to 0.5 ps
off. In one run of ``bench/readout_settings.tcl`` on it ``gear5_klu``
agreed and ``trap5_klu`` did not. In a second run of ``trap5_klu`` on that
deck, one 0.9 ns step took CCO_OUT from 0.06 to 0.92 V and ``sync1`` from
1.2 to 0.13 V, so the flip-flop's whole delay fell inside the step that held
its clock edge, and its fall was read 60 ps before the CCO rise.

Only ``trap1_klu`` agreed on every deck, and the whole pair rejected it at
ss. ``settings-candidate``, ``settings-candidate-word`` and
``settings-candidate-done`` keep ``gear5_klu``'s failure as known misses.

``trap5_klu_trtol3`` is the test's rejected setting. It and
``trap5_klu_reltol3e4`` are the two settings that the PWL form passed and
the whole pair rejects, both were rejected on all five decks, and over
those five runs ``trap5_klu_trtol3`` took 25.3 s CPU on average against
28.8 s.

With ``reference`` as the setting, ``tclsh tests/all.tcl -file
settings.test`` took 110.3 s (109.2 s CPU) on an otherwise idle machine in
a clean clone of commit "Note the unconverged reference clock under finding
20", of which the reference took 77.6 s and ``trap5_klu_trtol3`` 18.0 s.
That is within the CI share of 120 s with little room, and with a load
average near 2 the same file took 135.3 s. With ``trap1_klu`` as the
setting it had taken 83.9 s. Before that change, with ``gear5_klu`` as the
setting, two test runs were timed side by side with a load average near 2. ``tclsh
tests/all.tcl -file "edges.test settings.test"``, which skips the known
misses, took 41.1 s (40.2 s CPU). ``RIOT_RUN_MISSES=1 tclsh tests/all.tcl
-file settings.test``, which runs them too, took 83.7 s (82.5 s CPU), of
which ``gear5_klu`` took 50.5 s and ``trap5_klu_trtol3`` 18.4 s.

The 50% times of CLK_OUT and CCO_OUT in a record are interpolated between
the timepoints that the setting chose, so the frequency rule can fail in
this test. ``trap5_klu_reltol3`` read f_cco 0.043% and f_clk 0.026% low,
and ``gear20_reltol3`` read f_cco 0.18% high, beside their other
differences.

The top bench in sign-off
-------------------------

The sizer writes two top decks, ``views/top.sp`` at 5 uA and
``views/top_low.sp`` at 200 nA with the port table's 5 pF on IIN. Each holds
the study's deck at the reference setting, with ``osc_pair`` taken from
signoff's extracted netlist and the readout and the kit's cells given
through the ``[spice]`` include list of ``signoff/osc_pair.toml``. The
control section halts the transient once EN has cleared the readout (2 us),
again when DONE crosses 60% of the supply, and then resumes it until DONE
and M more clock periods have passed (from the window's own clock period,
with 10% to spare) and two CCO periods after that. The stop time of the
transient itself is only a bound for a run whose DONE never comes. The run
writes its outputs with ``wrdata``, and ``bench/top_post.tcl`` reads them at
the run's own supply and prints these figures:

.. list-table::
   :header-rows: 1
   :widths: 24 60

   * - Figure
     - Meaning
   * - first_count_error_lsb
     - The word against the steady count, the real-valued count of CCO
       periods from r(2 + M) to r(2 + 2M) of the same run
   * - count_error_lsb
     - The word against M * f_cco / f_clk, both measured inside the window
       r2 to r(2 + M). With fewer than two CCO rises inside, the CCO is
       timed over the nearest rise on either side as well.
   * - startup_error_lsb
     - The real-valued count of the window against the steady count
   * - word, steady_count, window_count, frequency_count
     - The word and the three real-valued counts
   * - f_cco_mhz, f_clk_khz, done_us, done_by_timeout
     - Both frequencies in the window, the time DONE rose, and whether the
       timeout flip-flop rose before it

Clock rises are counted from EN's rise. The run fails, and gives no figure,
when EN does not rise exactly once, when fewer than 2 + 2M clock rises
follow it, when DONE does not rise, falls again or ends below 90% of the
supply, when a bit ends between a tenth of the supply and nine tenths, when
the word is 2^W - 1, when a bit moves after DONE or less than half a CCO
period before it, and when the CCO's rises do not bracket the clock edges
that the counts need.

The readout count bench ``views/readout_count.sp`` runs the readout alone
at the same setting, counting pulse sources with the pair's edge rates at
tt and 5 uA (3.962 MHz) over clock periods cut to 1.2 us, so that a run
lasts about 5 us. Sign-off runs only decks that hold the cell, so the pair
sits beside the readout with EN low. The same post script reads it.

Where each row runs
~~~~~~~~~~~~~~~~~~~

A top run at 5 uA takes about an hour of one core. signoff starts its
benches in the order of the rows, so a top run in CI would start after the
other benches and, with the tests before sign-off, end past CI's hour. The
top bench therefore runs outside CI only. ``signoff/osc_pair_full.toml`` adds the
bench ``top`` and the rows below to the CI configuration, and
``signoff/osc_pair_ends.toml`` adds the supply-end runs. Run one corner at
a time with ``signoff sim``, each from its own clone, because one bench
keeps one run folder.

.. list-table::
   :header-rows: 1
   :widths: 22 28 12 30

   * - Configuration, bench
     - Rows
     - Limit
     - Points
   * - ``osc_pair.toml``, ``readout_count``
     - readout_count_tt
     - 1 LSB
     - tt, 27 C (CI), the planted count fault's row
   * - ``osc_pair_full.toml``, ``top``
     - first_count, count_matches_frequencies and startup_error_corners
     - 1, 1 and 0.25 LSB
     - tt, ss, ff, sf, fs and ss with low passives at -40, 27 and 125 C
   * - ``osc_pair_full.toml``, ``top_low``
     - first_count_low_end_corners
     - 1 LSB
     - the same 18 points
   * - ``osc_pair_ends.toml``, ``top_ends``
     - count_supply_ends, word_below_full_scale
     - 1 LSB, at most 254
     - sf and ff with high passives, -40 C, at 1.1 and 1.3 V

Results at 5 uA
~~~~~~~~~~~~~~~

Each row is one ``signoff sim`` run of the bench ``top`` of
``signoff/osc_pair_full.toml`` (``top_ends`` of ``signoff/osc_pair_ends.toml``
for the supply end) on commit "Fail a saturated word, a DONE that falls
again or comes with the last count, and report the timeout only when it
raised DONE", on 24 Dec 2026. The deck and post script of those runs are
those of the final commit. Every run's DONE came from ``ready``, never from
the timeout.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 11 11 11 11 11

   * - Point
     - Word
     - Steady count
     - first_count_error_lsb
     - count_error_lsb
     - startup_error_lsb
     - f_cco (MHz)
     - f_clk (kHz)
   * - tt, -40 C
     - 47
     - 47.797
     - 0.7969
     - 0.2503
     - 0.5466
     - 3.8365
     - 81.20
   * - tt, 27 C
     - 48
     - 48.003
     - 0.0034
     - 0.0036
     - 0.0003
     - 3.9661
     - 82.62
   * - tt, 125 C
     - 49
     - 48.328
     - 0.6723
     - 0.1817
     - 0.4905
     - 4.0819
     - 83.61
   * - ff, -40 C
     - 35
     - 34.372
     - 0.6282
     - 0.0456
     - 0.5825
     - 4.3029
     - 123.10
   * - ff, 27 C
     - 37
     - 36.275
     - 0.7251
     - 0.2263
     - 0.4988
     - 4.4200
     - 120.19
   * - ff, 125 C
     - 39
     - 38.998
     - 0.0023
     - 0.0019
     - 0.0001
     - 4.5471
     - 116.60
   * - fs, -40 C
     - 40
     - 39.076
     - 0.9242
     - 0.1376
     - 0.7867
     - 3.9253
     - 98.47
   * - fs, 27 C
     - 41
     - 41.594
     - 0.5943
     - 0.4643
     - 0.1303
     - 3.9694
     - 95.73
   * - fs, 125 C
     - 45
     - 44.965
     - 0.0355
     - 0.0395
     - 0.0040
     - 4.0751
     - 90.64
   * - ff (passives high), 1.3 V, -40 C, top ends
     - 25
     - 25.760
     - 0.7603
     - 0.4114
     - 0.3489
     - 3.2825
     - 129.18

The other eight points of the count rows (ss at -40, 27 and 125 C, sf and
ss with low passives at every temperature) and three of the four supply
ends (sf with high passives at 1.1 and 1.3 V, ff with high passives at
1.1 V) were started and stopped for time before they reached DONE, so
they have no figures. The ends' rows count_supply_ends and
word_below_full_scale hold at the one end that was run: a word of 25, far
below 255, within 0.41 LSB of the count from the frequencies.

In the runs that pass, the word lies within one LSB of both counts, as a
whole-number count of a real-valued one must. The start-up figure misses
the project's 0.25 LSB at six of the ten points. There the clock period
of the extracted pair moves from one period to the next with the CCO's
phase, which the design review keeps as finding X1, so the window and the
steady periods after it differ by up to 0.79 LSB. At tt, 27 C, ff, 125 C
and fs, 125 C the count per clock period is close to a whole number, the
phase repeats, and the figure reads below 0.005 LSB.

Results at 200 nA
~~~~~~~~~~~~~~~~~

The six points below are one ``signoff sim`` run of the bench ``top_low``
on the same commit. The steady count lies between 1.42 and 2.76, and the
word is 2 at every point. The other twelve points of
first_count_low_end_corners were not run.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 11 11 11 11 11

   * - Point
     - Word
     - Steady count
     - first_count_error_lsb
     - count_error_lsb
     - startup_error_lsb
     - f_cco (MHz)
     - f_clk (kHz)
   * - tt, -40 C
     - 2
     - 1.929
     - 0.0708
     - 0.0691
     - 0.0018
     - 0.1558
     - 80.68
   * - tt, 125 C
     - 2
     - 2.011
     - 0.0113
     - 0.0112
     - 0.0000
     - 0.1688
     - 83.95
   * - ss, -40 C
     - 2
     - 2.762
     - 0.7623
     - 0.7620
     - 0.0004
     - 0.1370
     - 49.59
   * - ss, 125 C
     - 2
     - 2.560
     - 0.5602
     - 0.5602
     - 0.0001
     - 0.1495
     - 58.38
   * - ff, -40 C
     - 2
     - 1.424
     - 0.5759
     - 0.5761
     - 0.0002
     - 0.1763
     - 123.79
   * - ff, 125 C
     - 2
     - 1.746
     - 0.2540
     - 0.2540
     - 0.0000
     - 0.2036
     - 116.60

Readout count and the planted fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt and 27 C the readout count bench reads a word of 5 against 4.7544
periods a window (0.2456 LSB), with DONE at 3.414 us. The planted fault
``tests/faults/window_one_period_long.patch`` holds the gate open for
M + 1 clock periods. By hand the word then reads 9 or 10 against the same
steady count, 4.25 to 5.25 LSB. One ``signoff sim`` run of the bench on a
patched copy read a word of 10 and 5.2456 LSB, with DONE at 4.676 us. On
the top bench the same fault would read about 48 LSB at tt, but its rerun
would be a second top run after the spec's own, which does not fit CI's
hour, so the fault entry points at the readout count row. Its top run
outside CI was stopped for time.

Second simulation
~~~~~~~~~~~~~~~~~

``tests/top.test`` reads the edge record of the top run at tt and 27 C
(``tests/cases/top/top_tt.rec``, written by ``tclsh bench/top_record.tcl``
from the run's waveforms) and compares it with runs of other benches:
M * f_cco / f_clk from inside the window against the 5 uA point of
cco_sweep over the clock bench's frequency (both ``signoff sim`` at tt and
27 C), and the word against the sizer's predicted window count in
``views/readout_sizes.txt``. Each must agree within 3%, which a factor of 2
or a window one clock period long fails by far. The separate runs give
3.96584 MHz over 83.117 kHz, 47.71 periods.
