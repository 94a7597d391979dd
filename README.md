# crossrun-power

crossrun-power characterises the internal and hidden power of ASAP7 sequential cells with
libngspice and writes Liberty that OpenSTA and Yosys read. It simulates the kit's own extracted
netlists (`asap7sc7p5t_28_R.sp`) with BSIM-CMG through `bsimcmg.osdi`, takes every threshold, grid,
unit and the driver waveform from the header of the kit's SEQ RVT Liberty of the corner, and writes
one Liberty file per cell and corner. The longer aim is to tell whether a change in those tables
comes from the device model, the corner or the simulator options. That comparison is not built
yet, and neither are the cells beyond DFFHQNx1 and DFFLQNx1 (see `signoff/pending`).

## Commands

Main job, from a fresh clone (builds the program, simulates, writes `liberty/asap7/tt/*.lib` and
the reports):

    make lib reports CELLS="DFFHQNx1 DFFLQNx1" CORNERS=tt

Tests, exactly what CI runs (`.ci/run` installs the packages and then calls this):

    make test

`make test` builds, runs the unit tests, rewrites the fixed sample (DFFHQNx1 at tt) into
`build/fresh/`, merges it with the committed DFFLQNx1 into `build/lib/asap7_tt.lib`, runs the pending
check and the project's own accuracy gates, runs `signoff run signoff/asap7.toml` and prints
`signoff/pending`. Each stage prints its time, and the sample prints its run count.

## Sign-off

The project needs the `signoff` command of the machine. It reads the merged Liberty with OpenSTA
and Yosys, simulates delays and slews again on and between grid points, compares them with the
kit's tables and checks capacitance, leakage and energy roughly. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. The specification's part of its configuration, `signoff/asap7.limits.toml`, is
a locked copy and is never edited.

## How a table is made

| stage | where | what it does |
|---|---|---|
| prepare | `src/netlist` | pulls the cell and its `PM_` parasitic subcircuits out of the kit's `.sp`, prefixes devices with `N` for OSDI, drops `w=` and `$` comments, replaces `%`, and puts zero-volt probes on VDD, VSS and every input |
| render | `decks/sequential.sp` | the deck template gets the netlist, the model card, `.temp` and the options |
| simulate | `src/spice` | one libngspice session per job, one thread, `bg_` runs with the four callbacks; a log classifier fails the point on convergence errors, unknown model parameters and missing inputs |
| measure | `src/measure` | crossings, 10 to 90 % slews, supply charges over an energy window, leakage drift |
| tabulate | `src/characterise` | conditioning sequences, sweeps on the kit's grids, tables per arc group in `build/tables/CORNER/CELL/GROUP.json` |
| write | `src/liberty`, `crossrun write` | fills the cell skeleton in `cells/` with the measured tables under the kit's header; the only writer of Liberty |

A simulation job (`crossrun simulate`) covers one cell, one corner and one arc group
(`clk_q_rise`, `clk_q_fall`, `hidden_clock`, `hidden_data`, `leakage`), so `make -j` runs the groups
side by side. A point that fails is never filled. Its arc is left out of the written cell and listed
in `liberty/asap7/CORNER/CELL.excluded`, and `make pending-check` fails until `signoff/pending` has a
row `arc:CORNER/ARC` for it.

### Energy

Every measured run starts with `uic` and a conditioning sequence that stores the wanted state,
followed by the measured edge in the same transient. Conditioning edges are plain 80 ps ramps, and
only the measured edge follows the kit's `normalized_driver_waveform`, scaled so that its 10 to 90 %
time is the table's slew. The energy window opens at the measured
edge and closes when the charge still to come, estimated from the decay of each supply's current
toward its settled value, is worth less than 0.005 fJ. The settled value is extrapolated from three
slices at the end of the run and is also the leakage that is taken out of the window. For supply s
the charge is Q_s, the load's C_L VDD comes out of Q_VDD for a rising output and out of Q_VSS for a
falling one, and the table of `related_pg_pin` s holds VDD Q_s / 2. OpenSTA and `signoff` add the
groups of both supplies, so their sum is the event's internal energy.

Hidden power is an input edge while the output holds, written on the input pin with a `when` on
the other input and the output. A group holds only the edges that were measured (for DFFHQNx1 the
rising CLK edge exists only where it stores what the flop already holds). Pin capacitance is the
charge through the input probe over the 40 ps edge, divided by VDD; `capacitance` is the largest
state and the ranges hold the smallest and largest. Leakage is the VDD current at the end of a hold
of at least 60 ns that drifts less than 1 % per 10 ns, written for VDD only.

### Decisions that changed the first design

| first design | here | measured reason |
|---|---|---|
| `.options klu` | ngspice's default sparse solver | KLU aborted the test inverter's falling output with "Timestep too small" at 44 ps, and ran a DFFHQNx1 CLK to QN point at 320 ps 12 times slower than the default solver |
| measured runs start from stored node voltages | conditioning and event share one `uic` run | `.ic` cannot reach the OSDI devices' internal nodes, and a DC operating point from nodesets failed gmin and source stepping on DFFHQNx1 with QN low, CLK low and D low, or settled in the other state |
| leakage of the window is the mean of the settled current before and after | the settled current after the event, extrapolated | after a `uic` start the current 300 ps after the last conditioning edge was still 23 nA on DFFHQNx1, against about 3 nA settled |
| ngspice's default `abstol` (1 pA) | `abstol=1e-11` | with 1 pA a 240 ns hold of DFFHQNx1 took 17 s to over 120 s, most of it on tiny steps near 225 ns; with 10 pA it took 1.3 to 1.8 s and read the same current within 3 % |
| conditioning at the fine step is avoided | the step covers the whole run, set from its fastest edge (conditioning edges of 80 ps included) | a coarser step during conditioning made the first clock edge fail with "Timestep too small" |

## Figures

The full DFFHQNx1 characterisation at tt, with the five groups run one after another on one core
of an 8-core machine (what `make bench` does), as `crossrun summary` prints it:

| group | runs | time points | CPU s |
|---|---|---|---|
| clk_q_rise | 49 | 54,382 | 82.2 |
| clk_q_fall | 49 | 50,694 | 72.5 |
| hidden_clock | 42 | 26,442 | 30.7 |
| hidden_data | 56 | 35,256 | 49.4 |
| leakage | 17 | 180,017 | 102.7 |
| total | 213 | 346,791 | 337.5 |

That is 5.6 CPU-minutes, well over the aim of 2, with 0.1 % of the CPU time outside ngspice. Most
of it is the fine step over the conditioning that every run carries, and the leakage holds, which
run at a 10 ps step for 60 to 480 ns.

Against the kit's own tables at tt, the written power of both cells has a median error of 1.7 %
over 392 points (`reports/kit_power_tt.txt`, bound 40 %). Off-grid playback at two seeded points a
condition gives a worst ratio of 0.138 to the bound of 5 % or 0.05 fJ
(`reports/playback_tt_*.txt`). Both reports name the command that made them in their first line.

## Packages

Eigen 3, GoogleTest, toml++ and zlib come from Debian as the plan names them. nlohmann-json
(`nlohmann-json3-dev`), also from Debian, reads and writes the table files. libngspice, OpenSTA,
Yosys and `signoff` come with the machine.

## Layout

| folder | contents |
|---|---|
| `src/` | `spice`, `netlist`, `liberty`, `stimulus`, `measure`, `characterise`, `compare` |
| `tools/crossrun.cpp` | the command line |
| `decks/` | the SPICE deck template |
| `cells/` | Liberty skeletons: pins, function, `ff`, arcs, no tables |
| `liberty/asap7/CORNER/` | the written Liberty and the list of arcs left out, committed |
| `reports/` | short generated reports, committed |
| `signoff/` | the signoff configuration, the locked limits, `pending` |
| `doc/` | `design_review.rst` |
| `tests/` | `unit` (GoogleTest), `cases` (inputs written here), `faults` (deliberate-bug patches) |
