# riot-sizer

riot-sizer sizes, netlists and lays out the oscillator pair of an embedded
leakage-current dose monitor on SKY130 at 1.2 V. A double-capacitor
current-controlled oscillator (CCO) turns an input current of 200 nA to 5 uA
into a frequency, and an EN-started, current-starved ring clock sets the
counting window. The sizer reads a specification dict, sizes the circuits from
design equations and a measured device table, and writes the SPICE netlists,
the ngspice benches and the Magic layout scripts.

The top cell `osc_pair` holds the CCO, the ring clock, a buffer on EN that
drives both oscillators, and full-swing buffers on CCO_OUT and CLK_OUT. It is
laid out whole, and Magic writes its LEF into `lef/`. The CCO has Schmitt
threshold stages, a sized 1:1 mirror and a damped replica bias that holds IIN
near a fixed voltage, and it keeps its linearity from 1.1 to 1.3 V. The ring
clock is a five-stage current-starved ring with MIM loads. With EN low the
input branch is cut, IIN is clamped to VSS and both oscillators stop, and the
sizer prints the leakage of the off devices in `views/pair_sizes.txt`.

The readout in `rtl/readout.v` is behavioural Verilog for your own logic flow:
a window controller that blanks the first clock period and opens a gate for
exactly M periods, and a W-bit counter of CCO edges that saturates at
2^W - 1. The sizer chooses M for the spec's count width and writes it, with
the counts and the resolution at each corner and supply, into
`views/readout_sizes.txt`. `make readout` synthesises the readout onto the
kit's `sky130_fd_sc_hd` cells and writes its SPICE netlist to
`views/readout.spice`. DONE rises in the CCO domain, one CCO edge after the
last counted edge.

The readout's flip-flops give wrong words at plausible ngspice settings, so
a transistor-level run of the pair with the readout uses only a setting
admitted against a fine reference run. `doc/top_bench.rst` holds that
settings study, the cost of a simulated microsecond and the test
`tests/settings.test`, which checks the admitted setting on the readout
alone. The top bench (`views/top.sp` at 5 uA, `views/top_low.sp` at 200 nA
with 5 pF on IIN) runs the extracted pair with the transistor-level readout
at that setting and prints the word's error against the steady count and
against the measured frequencies. A run at 5 uA takes about an hour of one
core, so CI runs no top bench, and `signoff/osc_pair_full.toml` runs the
specification's count rows at every corner outside CI. CI runs the readout
count bench instead, the transistor-level readout counting pulse sources,
and the planted count fault on it. The drift bench and the other parts of the plan that are
not built yet are listed in `signoff/pending`.

## Setting up and running

You need the machine's EDA tools on the PATH (ngspice, Magic, Netgen, Yosys,
Icarus Verilog, tclsh with tcltest), the sky130A kit under `$PDK_ROOT`, and the
sign-off command `signoff`. Two commands cover the daily work:

    make all      # size the default spec specs/sky130_1v2.tcl, write views/ and draw every layout into build/
    make test     # synthesise the readout, then run the project's own tests; the last line reads "N passed, N failed"

`make layout` draws `cco` and `ring_clock` first, because `osc_pair` places
them from their build folders, and then writes `build/lef/osc_pair.lef`. After
a change to the top cell's layout, copy that file to `lef/osc_pair.lef`, since
sign-off fails when the committed LEF differs from the rebuilt one.

`make crossings` runs the CCO's sweep on its extracted netlist at every
crossing of supply (1.1, 1.2 and 1.3 V), process, passive corner and
temperature, outside CI, and writes `build/crossings.txt`.

`make readout` runs Yosys on `rtl/readout.v` with the W and M of
`views/readout_sizes.txt` and writes the gate netlist into `build/readout/`
and its SPICE view into `views/readout.spice`. The SPICE writer refuses a
netlist whose cells close a combinational loop. CI rebuilds that view and
fails when it differs from the committed one.

`tclsh bench/top_study.tcl` runs the extracted pair with the readout at one
corner and simulator setting (outside CI), and `tclsh bench/top_compare.tcl`
compares such runs with a reference run. `tclsh bench/readout_reference.tcl`
writes the committed reference record that `tests/settings.test` compares
with, and `tclsh bench/readout_settings.tcl SETTING ...` compares runs of
the readout alone at other settings with that record.

`make count-table` measures the CCO at 5 uA and the clock on their extracted
netlists at every crossing of process, passive corner, supply and
temperature, outside CI, and writes `tech/count_table.tcl`. The sizer takes
the measured error of its count prediction at each crossing from that table
when it chooses M. After a change to either oscillator, run it again: a test
fails while the table was measured against other predictions.

To run the top bench at one corner outside CI, for example the slowest
clock, use `signoff sim signoff/osc_pair_full.toml top --corner ss --at
temp=-40`, and for the supply ends `signoff sim signoff/osc_pair_ends.toml
top_ends`. Each `signoff sim` of one bench uses one folder, so run two at
once only from two clones.

`make signoff` runs `signoff run signoff/osc_pair.toml` on what was just
built. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, which is printed by
the CI job `.ci/run`.

`tclsh bin/riot-sizer SPEC -o DIR` sizes any spec. A spec with a missing key,
a wrong unit, a range the design cannot serve or an unknown kit is refused with
a message that names the key, and nothing is written.

## Layout of the repository

| Folder | Contents |
|---|---|
| bin/, lib/riot/ | the sizer |
| specs/ | specification dicts |
| char/, tech/ | the device characterisation script and the table it writes, and the measured count table |
| rtl/ | the readout's behavioural Verilog and its Yosys script |
| views/ | netlists, benches, predictions and layout scripts written by the sizer (committed, regenerated in CI) |
| layout/ | the Magic layout library that the layout scripts use |
| lef/ | the LEF abstract of `osc_pair` as Magic writes it (committed, compared with the rebuilt one) |
| bench/ | post-processing of bench output and the project's own ngspice runs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest files, cases and fixtures |
| doc/ | user guides |

## Run times

Every figure below comes from one run of `.ci/run` on a clean clone of main,
held to 2 cores with `taskset -c 0,1`, on 23 Dec 2026 (commit "Keep the real
bench outputs of the pair tests as text cases"). Each ngspice run uses one
thread, and two ran at once. The times of single runs are from the file
times of their run folders.

| Item | Time |
|---|---|
| cco_sweep, one corner, temperature and supply, 9 points on the extracted netlist | 120 to 157 s |
| cco_point, one mismatch sample on the extracted netlist | 14 to 17 s |
| clock, one corner and temperature on the extracted netlist | 1 to 3 s |
| input_op, one corner and temperature on the extracted netlist | 1 to 15 s |
| supply, one corner and temperature on the extracted osc_pair | 48 to 65 s |
| pair, one corner and temperature on the extracted osc_pair | 20 to 28 s |
| `make test` (317 tests passed, 2 known misses skipped) | 278 s |
| the known-miss run (iin-cap-20pf, cco-sim-start-run-prediction) | 110 s |
| extraction and LVS of cco, ring_clock and osc_pair | 137 s |
| whole `signoff run signoff/osc_pair.toml` (spec 1954 s, faults 225 s) | 2180 s on 2 cores |
| whole `.ci/run` | 2572 s on 2 cores |

The sign-off runs 9 cco_sweep runs for cco_linearity, one more at tt and
27 C for cco_prediction, two at 1.1 V for cco_linearity_low_supply, 30
cco_point samples for cco_sigma, 18 input_op runs, 18 clock runs, 18 pair
runs, 19 supply runs (18 for active_current and iin_power_down and one at tt
for power_down_current), and each planted fault's row again on its patched
copy. The later commits added a second operating point at 5 uA to each
supply run and the leakage-weak-node case to the known-miss run, which were
not timed on 2 cores.

### Shortened benches

After that run the CCO and clock benches were cut to stop two periods after
their last measured edge at the slowest prediction, where they ran to twice
that length. The supply and pair benches now measure the first whole clock
period after EN rises in place of the second. The times below are single
ngspice runs of the decks that `signoff sim` writes on the extracted
netlists, before and after the cuts, on a shared 8-core machine on 24 Dec
2026. At these points the CCO and clock figures did not change in any printed
digit, active_ua moved by 0.15 uA at most and cco_over_clock by 0.065 at
most.

| Bench | Point | Before | After |
|---|---|---|---|
| cco_sweep | ss, -40 C | 141 s | 81 s |
| cco_sweep | tt, 27 C | 167 s | 86 s |
| cco_point | tt, 27 C, two mismatch samples | 17 and 18 s | 10 and 9 s |
| clock | ss at 1.1 V, tt and ff, -40 to 27 C | 1.2 to 2.7 s | 0.9 to 1.5 s |
| supply | fs, 125 C | 64 s | 43 s |
| supply | ss, -40 C | 56 s | 43 s |
| supply | tt, 27 C | 70 s | 49 s |
| pair | ff, -40 C | 36 s | 23 s |
| pair | ss, -40 C, 1.1 V | 26 s | 16 s |

### Latest run

The `.ci/run` of a clean clone of commit "Note the unconverged reference
clock under finding 20" took 1039 s on 8 cores: `make test` passed 549
tests with 6 known misses skipped, and `signoff run` took 457 s. It was
not timed on 2 cores. `tests/settings.test` runs the readout alone at
transistor level twice; its reference-setting run took 74.0 s and its
rejected-setting run 17.2 s in that CI run, and the whole file took 110 s on
the idle machine afterwards. The transistor-level top bench is not in CI:
its cost is in `doc/top_bench.rst`.
