Readout
=======

The readout turns the two oscillator outputs of ``osc_pair`` into a word. A
window controller in the clock domain opens a gate for exactly M periods of
CLK_OUT, and a W-bit counter in the CCO domain counts the rising edges of
CCO_OUT while the gate is open, so the word is

    word = M * f_cco / f_clk

rounded down or up. It is written once as behavioural Verilog in
``rtl/readout.v`` for your own logic flow. W comes from the spec's
count_width, and the sizer chooses M and writes it into
``views/readout_sizes.txt``. ``make readout`` synthesises the module at
those values onto the kit's ``sky130_fd_sc_hd`` cells and writes the SPICE
netlist ``views/readout.spice``, which the transistor-level top bench will
use.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 50

   * - Verilog port
     - SPICE port
     - Description
   * - en
     - EN
     - the block's enable, the same net that drives EN of ``osc_pair``
   * - clk
     - CLK
     - CLK_OUT of ``osc_pair``
   * - cco
     - CCO
     - CCO_OUT of ``osc_pair``
   * - word[W-1:0]
     - WORD0 to WORD{W-1}
     - the count, saturating at 2^W - 1
   * - done
     - DONE
     - high when the word is final, raised by a CCO_OUT edge (or by CLK_OUT
       for a stopped CCO), so synchronise it to your own clock
   * -
     - VDD, VSS
     - the cells' supply (VPWR and VPB on VDD, VGND and VNB on VSS)

The parameters are W (count width), M (clock periods a window) and CAP
(clock periods after the gate closes at which DONE is raised even when the
CCO has not given the edges that raise it, 4 by default).

Sequence
--------

Rising edges of CLK_OUT after EN rises are numbered r1, r2 and so on, and
rising edges of CCO_OUT after r(2 + M) are numbered c1, c2 and so on.
CLK_OUT is high while EN is low and first falls about half a clock period
after EN rises, so r1 comes about one clock period after EN, and the gate
opens at r2, about two clock periods after EN. On the extracted pair r1 came
1.02 to 1.06 clock periods after EN and r2 2.02 to 2.06 periods after it,
12.8 us at the fastest clock (ff, 1.3 V, -40 C, a 6.34 us period) and 59.9 us
at the slowest (ss, 1.1 V, -40 C) (``signoff sim signoff/osc_pair.toml pair``
at tt, ss, ff, sf and fs, -40, 27 and 125 C, 1.1, 1.2 and 1.3 V, 200 nA,
24 Dec 2026).

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Event
     - What happens
   * - EN rises
     - A flip-flop clocked by EN raises ``start``, which clears the word,
       DONE and the CCO-domain synchronizer at once. The ring and the CCO
       start.
   * - r1
     - The sequencer takes over and drops ``start``. The CCO's first edges
       and its input's settling fall in the time before r1 and in the blanked
       period r1 to r2.
   * - r2
     - The gate opens.
   * - r(2 + M)
     - The gate closes and ``finished`` is set. Exactly M clock periods were
       open.
   * - c2
     - The synchronized gate falls. The last count is taken on this edge,
       and ``closed`` rises with it.
   * - c3
     - ``ready`` follows ``closed`` and DONE rises. The read ends here.
   * - r(2 + M + CAP)
     - DONE rises even if ``ready`` has not, for a CCO that has stopped.
   * - EN falls
     - The sequencer is reset. The word and DONE hold until the next EN
       rise. A window cut short by EN never sets ``finished``, so it keeps
       DONE low and the partial word however many CCO edges follow.

EN low is the only reset of the readout, so three rules apply to it:

* Hold EN low while VDD ramps and for a few microseconds after. EN low
  resets only the sequencer, so the word and DONE keep their power-up state
  and mean nothing before the first EN rise, whatever EN does while VDD
  ramps. With EN high at power-up the sequencer keeps its power-up state
  too.
* Drive EN from a flip-flop of your logic, with no decoding or gating in
  front of it. A glitch of 1 ns on a low EN clears the held word.
* Hold EN low for at least 36 us before every rise, 1.2 times the slowest
  clock period (29.5 us at ss, -40 C and 1.1 V). The ring can give one more
  CLK_OUT edge up to a period after EN falls, and an EN low pulse of a few
  nanoseconds can release the clear inside the recovery time of its
  flip-flop, so the next window runs on without a clear.

EN may fall after r(2 + M) and before DONE. The window has then run its M
periods, ``finished`` stays set, and the CCO domain finishes the read
without the clock. If CCO_OUT still gives c2 and c3, DONE rises on c3 with
EN low and the whole word. The pair stops the CCO when EN falls, so these
edges may never come, and then the word lacks the counts still in the
synchronizer and DONE stays low, because the timeout does not run while EN
is low. An early EN fall therefore never raises DONE on a short word, but a
read is lost if you drop EN before DONE.

In a Verilog simulation, give EN a falling edge (from X to 0) before its
first rise, because the RTL clears the sequencer on that edge.

Crossing into the CCO domain
----------------------------

The gate is a register of the clock domain. It reaches the counter through
two flip-flops clocked by CCO_OUT, and the counter is an enabled register on
the free-running CCO_OUT. No clock is gated, so no runt edge can reach a
flip-flop, and every CCO edge is counted once or not at all. Both ends of the
window pass through the same two flip-flops, so the counted edges are those
between the first CCO edge after the gate opens and the first one after it
closes. The word is therefore the real-valued count M * f_cco / f_clk rounded
down or up, an error of less than 1 LSB. Only when a CCO edge falls inside
the first flip-flop's sampling aperture at each end of the window, and both
resolve the same way, can the word be one off, by 1 LSB plus at most twice
the aperture times f_cco (under 0.01 LSB at 5 MHz). Such a window needs an
edge inside the aperture at both ends, about 4 in 100000 windows. The
count_matches_frequencies row allows 1 LSB, so in that rare case the
crossing uses all of it.

DONE is raised in the CCO domain and is not brought back through clock
flip-flops, because your logic must synchronise it to its own clock in any
case. The clock-domain flip-flop ``finished`` is set on r(2 + M), the edge
that closes a full window, and holds until the next EN rise. ``closed``
rises on the CCO edge where the synchronized gate falls, which also takes
the last count, but only when ``finished`` is set. ``finished`` has then
been stable for at least one CCO period. ``ready`` follows ``closed`` one
CCO edge later, so DONE never rises on the same edge as the last
increment, and DONE is ``ready`` or the timeout.

The read therefore ends about three CCO periods after r(2 + M), where a
handshake through two clock flip-flops ended it two clock periods after
r(2 + M). A read at M = 1 takes about 40% less energy (the plan, section
Readout and count). In the test readout-done-rtl (6 us clock, 80 ns CCO, EN
rising at 1 us) DONE rises at 15.24 us, and the RTL with the handshake
raised it at r5, 27 us, on the same stimulus.

``ready`` raises DONE before the timeout as long as three CCO periods are
shorter than CAP clock periods. The last count lands on c2, so the word is
final when DONE rises for any CCO that runs at more than half the clock
frequency, even where the timeout raises DONE first. Below that (far below
the input range, where clock_below_cco already fails) the timeout can raise
DONE before the last count. A CCO that stops inside the window leaves the
last two edges it gave in the synchronizer, so the word reads two low, and
if it starts again while EN is high the word moves after DONE. DONE does not
tell you which of the two raised it. Every asynchronous clear is released
while the flip-flops it clears already hold their cleared value at D, so a
release near a clock edge cannot change their state.

Choosing M
----------

The sizer predicts the count of one clock period at 5 uA at every process,
passive corner (nominal, high, low), supply (1.1, 1.2 and 1.3 V) and
temperature of the spec. At each of these crossings it takes the measured
error of that prediction from ``tech/count_table.tcl`` and adds room for 3
sigma of CCO mismatch at the cco_sigma row's limit of 0.03:

    bound = count_predicted * (1 + |error_measured|) * (1 + 3 * 0.03)

M is the largest whole number for which M times the greatest bound stays at
or below 2^W - 2, so the word, rounded up by the crossing, stays below the
saturated 2^W - 1. A count width that cannot give M of at least 1 is refused
with a message that names count_width and the least width that fits.

The count table holds the CCO frequency at 5 uA and the clock frequency,
measured on the extracted netlists at all 135 crossings, beside the
predictions they were measured against. ``make count-table`` writes it
(about 5.5 minutes with 6 runs at once). When the sizer's predictions no
longer match the table's, the sizer puts the table's largest error at every
crossing and says so in the sizes file, and the test
``periods-table-current`` fails until you measure the table again.

The run of ``make count-table`` on 23 Dec 2026 (extracted netlists of the
13585.5 um2 ``osc_pair``) found the measured count between 9.5% under and
13.9% over its prediction (13.9% over at fs, low passives, 1.1 V, -40 C).
The CCO prediction missed by up to 8.6% and the clock prediction by up to
14.8% there. At tt, 1.2 V and 27 C the table read 3.97268 MHz and
83.1246 kHz, against 3.96584 MHz and 83.1165 kHz from ``signoff sim`` of
cco_sweep and clock on the same netlists, because the table's runs keep
ngspice's default reltol.

The table below comes from ``views/readout_sizes.txt`` (``make views``) for
the default spec and from ``tclsh bin/riot-sizer SPEC -o DIR`` on copies of
it with count_width set to 10 and 12.

.. list-table::
   :header-rows: 1
   :widths: 8 6 16 16 16 16

   * - W
     - M
     - Largest bound at 5 uA
     - Measured window count at 5 uA
     - Least predicted count at 200 nA
     - Coarsest resolution, nA per LSB
   * - 8
     - 1
     - 131.3
     - 25.5 to 105.6
     - 1.04
     - 195.6
   * - 10
     - 7
     - 918.8
     - 178.8 to 739.4
     - 7.25
     - 27.9
   * - 12
     - 31
     - 4069.0
     - 791.6 to 3274.4
     - 32.10
     - 6.3

The largest bound lies at sf with low passives, 1.1 V and -40 C, and the
largest measured count at ss with high passives, 1.1 V and -40 C. The least
count and the coarsest resolution lie at ff with high passives, 1.3 V and
-40 C. The default 8-bit count therefore reads about one LSB at 200 nA at
the fast corners, so it tells 200 nA from zero but resolves the low end of
the range coarsely. A 12-bit count resolves about 6 nA.

Resolution at 1.2 V
-------------------

The resolution is the current step of one LSB, taken from the predicted
counts at the first two and the last two points of the 9-point sweep grid.
The figures below are the default spec's (W = 8, M = 1) from
``views/readout_sizes.txt``, each corner with its own passives.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 14 14 14 14

   * - Corner
     - Temp
     - Count at 5 uA, predicted
     - Measured error
     - Count at 200 nA, predicted
     - nA per LSB at 200 nA
     - nA per LSB at 5 uA
   * - tt
     - 27 C
     - 47.5
     - +0.70%
     - 1.94
     - 104.9
     - 104.6
   * - ss
     - -40 C
     - 65.7
     - +4.83%
     - 2.67
     - 75.4
     - 76.0
   * - ff
     - -40 C
     - 34.0
     - +1.59%
     - 1.38
     - 146.5
     - 146.0
   * - sf
     - -40 C
     - 71.4
     - -7.54%
     - 2.96
     - 68.1
     - 70.6
   * - fs
     - -40 C
     - 34.7
     - +13.16%
     - 1.37
     - 147.5
     - 140.8

Synthesis
---------

``make readout`` reads W and M from ``views/readout_sizes.txt``, runs Yosys
on ``rtl/synth.ys`` with the kit's tt liberty at 1.8 V (the mapping does not
depend on the supply), ties constants to ``conb_1`` and writes the gate
netlist ``build/readout/readout_gates.v``. ``bin/readout-gates`` then writes
``views/readout.spice``, whose instances name the kit's cell subcircuits with
their pins in the kit's order and which contains no kit cell. It refuses a
netlist whose cells close a combinational loop and names the loop's cells.
The check takes the cells' pin directions and arcs from the kit's tt
liberty, where a flip-flop breaks a path at its clock but not at its
asynchronous clear or preset. CI rebuilds the view and fails when it
differs from the committed one. The run of ``make readout`` for W = 8 and
M = 1 mapped the readout onto 71 cells of 774.5 um2 at tt.

The cells run at 1.2 V, below their characterisation. The kit's slowest
liberty, ss at -40 C and 1.28 V, gave a worst counter path of 9.23 ns
against a CCO period of 150 ns (OpenSTA, ideal clocks, no wiring), run on
the first version of the RTL, which had 61 cells. 1.28 V is not 1.1 V, and
delay rises steeply below 1.4 V, so that figure does not prove timing at the
supply ends. The transistor-level top bench is the
proof there.

Tests
-----

``tests/readout.test`` runs the RTL and the gate netlist under Icarus
Verilog on the same stimulus (``tests/cases/readout/``) and compares the word
and DONE at every clock edge. The testbench also prints the time of DONE's
rise and of the word's last change before it, which the tests name by the
stimulus's CCO and clock edges. The gate netlist runs with the kit's unit
delay of 1 ns in each flip-flop and none in the logic, so its DONE must come
exactly 1 ns after the edge that raises it in the RTL.

The cases cover the clear on EN rise, the blanked period, exactly M periods
at M = 1 and 3, DONE on c3 at M = 1 and 3, the hold through EN low, EN
falling inside a window (also 30 ns before r(2 + M) at M = 1 and 3) with the
CCO running on for hundreds of edges, EN falling after r(2 + M) but before
DONE with the CCO running on or stopping, saturation at 255 with 254, 255,
256 and 300 edges, CCO edges on and beside both gate edges, CCOs slower than
the clock on either side of the timeout and below half its frequency, a CCO
that stops inside the window at M = 1 and 3, and a missing, garbled or looped
netlist. ``tests/gates.test`` checks the SPICE writer, its refusals and the
loop check, and reads the view in ngspice. ``tests/periods.test`` checks the
choice of M, the count table and the resolution against hand figures.

The top bench that counts the extracted pair with this netlist at transistor
level is not built yet, and the rows first_count and
count_matches_frequencies stay on the pending list until it is.
