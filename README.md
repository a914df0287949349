# riot-sizer

riot-sizer sizes, netlists and lays out the oscillator pair of an embedded
leakage-current dose monitor on SKY130 at 1.2 V. A double-capacitor
current-controlled oscillator (CCO) turns an input current of 200 nA to 5 uA
into a frequency, and an EN-started, current-starved ring clock sets the
counting window. The sizer reads a specification dict, sizes the circuits from
design equations and a measured device table, and writes the SPICE netlists,
the ngspice benches and the Magic layout scripts.

The first release builds the CCO. The ring clock, the top cell `osc_pair` and
the rest of the plan are listed in `signoff/pending` until they exist.

## Setting up and running

You need the machine's EDA tools on the PATH (ngspice, Magic, Netgen, tclsh
with tcltest), the sky130A kit under `$PDK_ROOT`, and the sign-off command
`signoff`. Two commands cover the daily work:

    make all      # size the default spec specs/sky130_1v2.tcl, write views/ and draw every layout into build/
    make test     # run the project's own tests; the last line reads "N passed, N failed"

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
| char/, tech/ | the device characterisation script and the table it writes |
| views/ | netlists, benches, predictions and layout scripts written by the sizer (committed, regenerated in CI) |
| layout/ | the Magic layout library that the layout scripts use |
| bench/ | post-processing of bench output and the project's own ngspice runs |
| cells/ | port lists of cells that are not built yet |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest files, cases and fixtures |
| doc/ | user guides |

## Run times

The times below were measured on this project's development machine.
Each figure comes from the `signoff run` and CI runs named in the table.

| Item | Time | Cores | Run |
|---|---|---|---|
| cco_sweep, one corner and temperature (9 points, extracted) | 110 to 120 s | one ngspice thread, 8 cores shared | `signoff run`, 22 Dec 2026 |
| cco_point, one mismatch sample (extracted) | 20 to 24 s | one ngspice thread, 8 cores shared | `signoff run`, 22 Dec 2026 |
| whole `signoff run signoff/osc_pair.toml` | 3 min 59 s | 8 | `signoff run`, 22 Dec 2026 |
| whole `signoff run` inside `.ci/run` | 5 min 1 s | 8 | `.ci/run` on a clean clone, 22 Dec 2026 |
| `make test` (96 tests) | about 2 min 10 s | 8 | `.ci/run` on a clean clone, 22 Dec 2026 |
| whole `.ci/run` | 7 min 12 s | 8 | `.ci/run` on a clean clone, 22 Dec 2026 |

The sign-off runs 9 cco_sweep runs for cco_linearity, one more at tt and
27 C for cco_prediction, and 30 cco_point samples for cco_sigma. A run of
`.ci/run` held to 2 cores is being measured and its figures go in this table.
