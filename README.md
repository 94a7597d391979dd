# crossrun-power

crossrun-power characterises the internal and hidden power, delays and constraints of ASAP7
sequential cells with libngspice and writes Liberty that OpenSTA and Yosys read. It simulates the
kit's own extracted netlists (`asap7sc7p5t_28_R.sp`) with BSIM-CMG through `bsimcmg.osdi`, takes
every threshold, grid, unit and the driver waveform from the header of the kit's SEQ RVT Liberty of
the corner, and writes one Liberty file per cell and corner. Nothing is copied from the kit's
Liberty, and a point that fails is left out and listed, never filled.

It also tells whether a change in those tables comes from the device model, the corner or the
simulator options. A run file names a reference configuration and candidates. Every corner reference
is run again with reltol divided by ten, the other integration method, half the step and twice the
leakage hold, and the largest move of an entry is its option-noise floor. The delta report classes
every moved entry as above or below that floor.

How a table is measured is described in [Method](doc/method.md), and every figure with the run that
made it is in [Results](doc/results.md).

## Running it

The main job has two forms of one command. Both print a progress line for every simulation job.

    make deps main                   # the first run, in minutes
    make deps main SCOPE=library     # the whole library, the committed files

`make deps` installs the Debian packages of the build with apt-get and must run as root. The run
cache lives in `CROSSRUN_CACHE` (by default `$HOME/.cache/crossrun`), so a second run answers the
same simulations from it. `JOBS` sets how many jobs run side by side (all cores by default).

### The first run

`make deps main` builds the program and characterises DFFHQNx1 at tt from the run file
`runs/asap7_first.toml`, which holds the tt reference and the `ss-models-at-tt` candidate (the SS
model card at tt's VDD and temperature). With the four floor reruns of tt that makes six
configurations and 30 simulation jobs. The cell's setup, hold and pulse-width tables are not
searched again. They come from the batches kept in `constraints/asap7/tt/DFFHQNx1/`, with the tables
that missed the gate when the cell was last written left out, as in CI. The first run writes nothing
outside `build/`.

| file | contents |
|---|---|
| `build/first/tt/DFFHQNx1.lib` | the cell's Liberty at tt |
| `build/first/tt/DFFHQNx1.excluded` | arcs left out, with their measured error |
| `build/first/tt/DFFHQNx1.sensitive`, `.constraint.sensitive` | arcs that move past the option bound under the floors |
| `build/first/floors.txt`, `build/first/constraint_floors.txt` | the floors of the power and constraint tables |
| `build/first/asap7_first_deltas.txt` | the delta report of `ss-models-at-tt` against tt, with its histogram |
| `build/first/summary.txt` | runs, time points and CPU time of every job |
| `build/tables/CONFIG/DFFHQNx1/GROUP.json` | the tables of each job |

On a fresh clone of commit 8a46d33, with an empty run cache, an empty compiler cache and the
packages already installed, `taskset -c 6,7 make deps main JOBS=2` took 544 s on two cores of the
8-core machine, while other jobs kept its load average near 15. Installing the packages and building
the program took 85 s, and the 30 jobs took 1,213 runs and 812 CPU-s (`build/first/summary.txt`),
the `tt.hold` jobs other than leakage coming from the run cache. The Liberty written is the
committed `liberty/asap7/tt/DFFHQNx1.lib` line for line, apart from the comment that names the
command, and both lists of option-sensitive arcs equal the committed ones.

### The whole library

`make deps main SCOPE=library` runs `make lib reports report` over the six cells at tt, ss and ff
(`CELLS` and `CORNERS` narrow it). It simulates all 21 configurations of `runs/asap7_tt.toml`, makes
the constraint batches that are missing, gates every constraint table at two drawn points and
rewrites the committed files: `liberty/asap7/CORNER/` (Liberty, `.excluded`, `.sensitive` and
`.constraint.sensitive`), `constraints/gate/` and `reports/`. A kept batch is never run again, so on
a clone no constraint is searched, and only the power tables, the device fits, the gate and the
checks of `make reports` are simulated. Remove a batch to search it again.

The work it stands for was measured in parts, on up to eight cores of an 8-core machine:

| part | made by | runs | CPU-s |
|---|---|---|---|
| power and leakage of DFFHQNx1, DFFLQNx1, DHLx1, SDFHx1 and DFFASRHQNx1 in all 21 configurations (525 jobs) | the regeneration with the code of commit e0cd349 | 57,531 | 70,869 |
| power and leakage of ICGx2 at the three corner references | the code of commit b9ae4e8 | 962 | 441 |
| constraint batches of five cells at three corners, references and sub-grid floors (180 batches) | `make constraints` with the code of commits df4c76a, b9ae4e8 and a669ff7 | 70,332 | 64,173 |
| SDFHx1, DFFASRHQNx1 and ICGx2 from both histories of their states at tt, ss and ff: every power group in the reference and its four floors (225 jobs), and the functional constraint batches with their sub-grid floors (144 batches) | a build of the code of commit 025f7df | 84,064 | 82,395 |
| SDFHx1, DFFASRHQNx1 and ICGx2 from every history of their states at tt, ss and ff: every power group in the reference and its four floors (225 jobs) | the code of commit 8eb4487 | 73,295 | 67,264 |

The constraint line is summed from the batch files at commit 7812800 (`crossrun summary
constraints/asap7/*/*/*.json`). The references take 55,119 of those runs and 40,721 CPU-s, and the
batch files record 29,317 more trials answered from the run cache. The recorded parts add up to
135,483 CPU-s, about 38 CPU-hours, without ICGx2's floors and candidates and without the gate, whose
costs were not recorded. The last two lines came later, with the histories of a state
([Results](doc/results.md), Two histories of a state): the power jobs of the last replace those of
the line before, whose functional constraint batches stand, and those of the three cells in the
first line.

### Tests

    make deps test

This is exactly what CI runs. `.ci/run` checks that `PDK_ROOT`, `FLOW_HOME`, ngspice, `signoff`,
OpenSTA, Yosys and libngspice are there, points `CROSSRUN_CACHE` and the compiler cache at empty
folders, so everything is simulated afresh, and calls `make deps test`. The stages run in order,
each prints its time, and the simulation stages print their run counts.

| stage | make target | what it does |
|---|---|---|
| build | `build` | configures and builds the program and the unit tests |
| unit-tests | `unit-test` | runs every GoogleTest case with ctest |
| fixed-sample | `fresh` | simulates the fixed sample (DFFHQNx1 at tt) afresh and writes it into `build/fresh/`, with its device fit and short-circuit share |
| floors-and-deltas | `subgrid` | runs the sample's floors and `ss-models-at-tt` on a sub-grid (slews 5, 40 and 320 ps, loads 0.72 and 46.08 fF), searches the sample's constraint tables again there from the kept brackets with their floors, and checks that the sample's Liberty has not changed |
| merge | `merge FRESH=yes` | merges the fresh sample with the committed cells into `build/lib/asap7_CORNER.lib` |
| pending-check | `pending-check FRESH=yes` | fails unless every left-out and every option-sensitive arc has its row in `signoff/pending` |
| own-checks | `own-checks FRESH=yes` | off-grid power playback at one point a condition (a hidden point from each history it is measured from), the constraint gate at one point a table and the kit median, at every corner, and the clock-gated register (`register`): its mapping, proof and `report_power` |
| signoff | `signoff` | `signoff run signoff/asap7.toml` on the merged library |

The test run ends by printing `signoff/pending`. On a fresh clone of commit b240afe pinned to two
cores of the 8-core machine, with an empty HOME, run cache and compiler cache, `.ci/run` took 2,523
s (build 154, unit tests 125, fixed sample 47, floors and deltas 597, merge and pending check 4, own
checks 1,172, `signoff` 421 s of which its 13 faults took 218 s) and ended in SIGNOFF PASS. That is
42 minutes, past the 40-minute aim for this machine; other jobs ran on the other six cores
throughout. On commit 4fdaef2, which leaves one table out at ff, the same run on two other cores
at the same time took 2,568 s and ended in SIGNOFF PASS. Earlier CI runs are in
[Results](doc/results.md).

## Sign-off

The project needs the `signoff` command of the machine. It reads the merged Liberty with OpenSTA and
Yosys, simulates delays and slews again on and between grid points, compares them with the kit's
tables, tries every written constraint at one grid point and checks capacitance, leakage and energy
roughly. Its configuration is `signoff/asap7.toml`, and the specification's part of it,
`signoff/asap7.limits.toml`, is a locked copy that is never edited.

The last line of its output is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and it exits with 0.
`SIGNOFF FAIL` means that something failed that is not listed there. A release needs
`signoff run --release` to pass with nothing open.

`signoff/pending` holds one row for every open item, a key and then the reason.

| key | what the row records |
|---|---|
| `asap7:CHECK:ITEM` | a failing item of `signoff`'s own checks (none stands at present) |
| `crossrun:NAME` | a part that is not built yet (`crossrun:register-paths`, the register's timed paths against ngspice) or a known weakness with its figure (`crossrun:sc-gap`) |
| `crossrun:miss:SUITE.TEST` | a unit test that fails and is kept as a known miss, which the test run expects to fail |
| `arc:CORNER/ARC` | an arc left out of the written Liberty, with its measured error |
| `option:CORNER/ARC` | an arc that moves past the option bound of 3 % or 0.03 fJ under a floor rerun, with its move |

A reason that begins with `tool:` marks a place where `signoff` cannot judge the cell, and says what
was seen and which of our own checks stands in (`crossrun:both-controls`). `make pending-check`
keeps the `arc:` and `option:` rows equal to the `.excluded` and `.sensitive` lists, and a row under
which nothing fails any more must be removed.

## Written cells

Every cell is written at tt, ss and ff. The output arcs run on the kit's delay grid (5 to 320 ps by
0.72 to 46.08 fF, doubled in load for ICGx2), and every cell carries hidden power on each input and
leakage for every state it can hold.

| cell | output arcs | hidden power | leakage states | constraints |
|---|---|---|---|---|
| DFFHQNx1 | CLK to QN (`rising_edge`) | CLK, D | 8 | `setup_rising` and `hold_rising` of D, `min_pulse_width` of CLK |
| DFFLQNx1 | CLK to QN (`falling_edge`) | CLK, D | 8 | `setup_falling` and `hold_falling` of D, `min_pulse_width` of CLK |
| DHLx1 | CLK to Q (`rising_edge`), D to Q (`combinational`) | CLK, D | 6 | `setup_falling` and `hold_falling` of D, `min_pulse_width` of CLK (high pulse) |
| SDFHx1 | CLK to QN with SE low and with SE high (`rising_edge`) | CLK, D, SE, SI | 32 | `setup_rising` and `hold_rising` of D, SE and SI, `min_pulse_width` of CLK |
| DFFASRHQNx1 | CLK to QN (`rising_edge`), RESETN and SETN to QN (`preset`, `clear`) | CLK, D, RESETN, SETN | 20 | `setup_rising` and `hold_rising` of D, `recovery_rising` and `removal_rising` of RESETN and SETN, `non_seq_setup_rising` and `non_seq_hold_rising` between them, `min_pulse_width` of CLK, RESETN and SETN |
| ICGx2 | CLK to GCLK, both edges and two `combinational_fall` arcs | CLK, ENA, SE | 12 | `setup_rising` and `hold_rising` of ENA and SE, `min_pulse_width` of CLK |

A pulse width is searched in every state that its `when` allows and written as the largest of
them, so SDFHx1's four pulse tables hold in each of their four states and the enabled clock gate's
two in each of its three. DFFASRHQNx1's recovery and removal tables are searched from two histories
of the control's assertion, under a clock pulse and asserted last, and hold the larger.

A state can also be reached another way than our conditioning reaches it. A design clocks
DFFASRHQNx1's value in through D with both controls released and SDFHx1's through D with SE low,
and a net between two devices that are both off keeps what that route leaves on it. Every hidden
event and every constraint state of SDFHx1, DFFASRHQNx1 and ICGx2 that this functional history
reaches another way is therefore run from both. A constraint is written as the larger of the two
searches, which lie in `GROUP.json` and `GROUP-functional.json`. Both routes start from the uic
start with one storing edge, which always changes the value, while in a scan shift of two equal bits
the edge stores the value already held, and that leaves a floating net at another voltage. In these
three cells every hidden event is therefore also run from each route with one whole clock cycle on
the same levels before its storing edge, so from two or four histories a state. A hidden table holds
the entries that every history meets within the playback bound, per supply and for the sum of the
supplies, and an arc that no entry can serve is left out and listed. Constraints are searched from
the two routes only. The other three cells have one data input, so both routes are the same there
and each state has one history.

DFFASRHQNx1's non-sequential setup and hold between RESETN and SETN start from both controls low,
where QN is low, and release them in turn: the control released last decides QN. For RESETN to
SETN, the setup releases RESETN first and QN must stay within its band, and the hold releases SETN
first and QN must rise with it, no more than 10 % later than with RESETN released far away. SETN to
RESETN is the same race seen from SETN. `ClearPreset.*` simulated both controls asserted and
released on the kit's netlist (the source of `clear_preset_var1` L and `clear_preset_var2` H), and
`AsyncSweep.NonSequentialHoldEntryMatchesAReleaseSweep` sweeps RESETN's release against SETN's at tt
and matches the searched entry. [Method](doc/method.md) has the table of every group.

## The clock-gated register

`rtl/reg8_cg.v` is an 8-bit register that uses all six cells. ICGx2 gates CLK with EN (SE forces
the clock on), bit 0 is captured by the scan flop SDFHx1, bits 1 to 3 by DFFHQNx1 and bits 4 to 7 by
DFFASRHQNx1 flops that RSTN clears. A stage of DFFLQNx1 flops on the falling edge mixes neighbouring
bits, and DHLx1 latches open while the gated clock is high drive Q. ICGx2 and SDFHx1 are
instantiated in the RTL, as clock gating and scan insertion would place them, and the rest is
inferred.

`make register` runs at tt, ss and ff and writes into `build/register/CORNER/`.

| step | tool | what it does |
|---|---|---|
| mapping | `synth/map.tcl` (Yosys) | `synth`, `dfflibmap` onto the merged corner library and `abc` with the flow's ASAP7 settings (its ABC script, cells not to use, driver cell and load) and its whole list of the kit's combinational libraries of the corner; fails on any Yosys cell left and on a missing cell of the six |
| proof | `synth/proof.tcl` (Yosys) | the RTL and the netlist, both read with the cells' Verilog models in `verilog/` and flattened, through `clk2fflogic`, `miter -equiv` and `sat -tempinduct`; an undecided proof fails |
| power | `sta/register_power.tcl` (OpenSTA) | `report_power` per instance at 1 GHz with our library, and again with the kit's sequential library in its place |

The miter compares every register bit as well as the outputs, matched by name, because the
netlist's flops are named after the bits they hold (`stage[3]_reg`). On the outputs alone the
induction stays undecided, since with EN low a gated register can hold a difference for any number
of cycles. Four netlists in `tests/cases/register/proof/` must fail the proof with a counterexample
(ENA tied high, the first stage clocked around ICGx2, one falling-edge flop on the rising edge, and
a QN inverter left out), and the tt mapping must equal the committed `synth/reg8_cg_tt.v`.
`signoff`'s logic check holds each Verilog model to the transistors at every corner.

The reports are `reports/asap7_register.txt` (cell counts and proofs) and
`reports/asap7_register_power.txt` (power per instance, ours beside the kit's, with sums for the
clock gate, the flops and latches, and the combinational cells). The enable is on half of the time,
the data inputs make 0.2 transitions a cycle, and the clock is propagated, because OpenSTA would
otherwise read the clock pins' power at a 0 ps transition.

## Packages

Eigen 3, GoogleTest, toml++ and zlib come from Debian, as the crossrun-power architecture names them
(Components), so no package had to be replaced by a nearer one. Three more Debian packages are used:
OpenSSL's libcrypto (`libssl-dev`) gives SHA-256 for the cache keys, nlohmann-json
(`nlohmann-json3-dev`) reads and writes the table files, and `ccache` serves repeated builds of the
same sources. libngspice, OpenSTA, Yosys and `signoff` come with the machine.

| Debian package | used for |
|---|---|
| `cmake`, `g++`, `make` | the build |
| `ccache` | the compiler cache of the build and of the fault copies |
| `libgtest-dev` | the unit tests |
| `libeigen3-dev` | the nth-power fit (Levenberg-Marquardt) |
| `libtomlplusplus-dev` | run files |
| `zlib1g-dev` | compressed cache entries |
| `libssl-dev` | SHA-256 cache keys |
| `nlohmann-json3-dev` | table and batch files |

## Layout

| folder | contents |
|---|---|
| `src/` | `spice`, `netlist` (preparation, internal nets, output stage), `liberty`, `stimulus`, `measure` (including the nth-power fit), `characterise` (bench, jobs, device fits, the constraint search and its gate), `compare` (run files, floors, deltas, kit median, constraint floors and cost, batch plans), `cache` |
| `tools/crossrun.cpp` | the command line |
| `decks/` | the SPICE deck templates of the cell bench and of the device sweeps |
| `runs/` | run files: `asap7_tt.toml` for the library and the report, `asap7_first.toml` for the first run, `asap7_ci.toml` for CI's sub-grid |
| `cells/` | Liberty skeletons: pins, function, `ff`, `latch` or `statetable`, arcs, no tables; `added_slews.tsv`, the slews that a hidden power table gains between the kit's at one corner, with the reason |
| `liberty/asap7/CORNER/` | the written Liberty, the arcs left out (`.excluded`), the option-sensitive arcs (`.sensitive`, `.constraint.sensitive`) and, where the playback at two points found a power table past its bound, `.playback-misses`, read when the cell is written (none at present), committed |
| `constraints/asap7/CONFIG/CELL/` | the constraint batches, one a group and one a group's states of a second (functional) history, with every entry's bracket, runs and CPU time; `constraints/gate/` the tables that missed the gate when their cell was written, `constraints/signoff/` those that `signoff` showed wrong |
| `rtl/`, `verilog/` | the clock-gated register `reg8_cg.v`, and the Verilog models of the six cells |
| `synth/` | Yosys scripts of the register's mapping (`map.tcl`) and proof (`proof.tcl`), and the mapped tt netlist |
| `sta/` | Tcl for OpenSTA: `register_power.tcl`, the register's power, and `register_paths.tcl`, what a small register of the edge flip-flops times |
| `reports/` | short generated reports, committed |
| `signoff/` | the signoff configuration, the locked limits, `pending` |
| `doc/` | `method.md`, `results.md`, `design_review.rst` |
| `tests/` | `unit` (GoogleTest), `cases` (inputs written here), `faults` (deliberate-bug patches) |
