# crossrun-power

crossrun-power characterises the internal and hidden power of ASAP7 sequential cells with
libngspice and writes Liberty that OpenSTA and Yosys read. It simulates the kit's own extracted
netlists (`asap7sc7p5t_28_R.sp`) with BSIM-CMG through `bsimcmg.osdi`, takes every threshold, grid,
unit and the driver waveform from the header of the kit's SEQ RVT Liberty of the corner, and writes
one Liberty file per cell and corner. It also tells whether a change in those tables comes from the
device model, the corner or the simulator options: a run file names a reference configuration and
candidates, and the delta report classes every moved table entry against the option-noise floor.
DFFHQNx1, DFFLQNx1, DHLx1, SDFHx1, DFFASRHQNx1 and the clock gate ICGx2 are written at tt, ss and
ff. Every cell but DFFASRHQNx1 carries its setup, hold and `min_pulse_width` tables, and the
constraints of DFFASRHQNx1 are not built yet (see `signoff/pending`).

## Commands

Main job, from a fresh clone (builds the program, simulates every configuration of
`runs/asap7_tt.toml`, writes `liberty/asap7/CORNER/*.lib` and the reports):

    make deps lib reports report CELLS="DFFHQNx1 DFFLQNx1 DHLx1 SDFHx1 DFFASRHQNx1 ICGx2" CORNERS="tt ss ff"

Tests, exactly what CI runs (`.ci/run` checks the tools of the machine, points the cache at an
empty folder and calls this):

    make deps test

`make deps` installs the Debian packages of the build with apt-get, as root.

`make test` builds, runs the unit tests, rewrites the fixed sample (DFFHQNx1 at tt) into
`build/fresh/`, runs the sample's option floors and the `ss-models-at-tt` candidate on a fixed
sub-grid, searches the sample's constraint tables again on that sub-grid from the kept brackets,
with their floors, merges the sample with the committed cells into `build/lib/asap7_CORNER.lib`,
runs the pending check and the project's own accuracy gates at every corner (power playback, the
kit median and the constraint gate at one drawn point a table), runs `signoff run
signoff/asap7.toml` and prints `signoff/pending`. Each stage prints its time, and the simulation
stages print their run counts. `.ci/run` points `CROSSRUN_CACHE` at an empty folder, so CI
simulates everything afresh.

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
| render | `decks/sequential.sp` | the deck template gets the netlist, the model card, `.temp`, the options and a `.param` and `.ic` entry for every net the cell drives |
| simulate | `src/spice` | one libngspice session per job, one thread, `bg_` runs with the four callbacks; a log classifier fails the point on convergence errors, unknown model parameters and missing inputs |
| measure | `src/measure` | crossings, 10 to 90 % slews, supply charges over an energy window, the mean current of a leakage hold |
| tabulate | `src/characterise` | conditioning runs and restarts from them, sweeps on the kit's grids, a progress line per job, tables per arc group in `build/tables/CONFIG/CELL/GROUP.json` |
| write | `src/liberty`, `crossrun write` | fills the cell skeleton in `cells/` with the measured tables under the kit's header; the only writer of Liberty |

A simulation job (`crossrun simulate`) covers one cell, one configuration and one arc group
(`clk_q_rise`, `clk_q_fall`, `hidden_clock`, `hidden_data`, `leakage`) and writes tables only, to
`build/tables/CONFIG/CELL/GROUP.json`, so `make -j` runs the groups side by side. The cell job
(`crossrun write`) is the only writer of Liberty. It runs after the reference and floor jobs of its
cell and corner, and it refuses tables that any configuration other than the corner's standard one
made. The output arcs run on the kit's delay grid, 5 to 320 ps by 0.72 to 46.08 fF, except where a
cell of stronger drive declares its `max_capacitance` in its skeleton. ICGx2 declares 92.16 fF, as
the kit does, and its loads are the grid doubled (1.44 to 92.16 fF), as in the kit's own tables of
the cell. Hidden events keep 0.72 fF on the output, and constraint searches 5.76 fF, for every cell.
A point that fails is never filled. Its arc is left out of the written cell and listed
in `liberty/asap7/CORNER/CELL.excluded`, and `make pending-check` fails until `signoff/pending` has a
row `arc:CORNER/ARC` for it.

### Cells and their stimuli

Every cell is described by its skeleton, `cells/CELL.lib`: the pins, the output's function, the
`ff`, `latch` or `statetable` group, and the output's `timing` and `internal_power` groups without
tables. One
bench serves every cell. It reads the skeleton and derives every stimulus from the cell's function,
and `crossrun arcs --cell CELL` prints them without simulating.

| stimulus | states | job |
|---|---|---|
| output arc | for each `timing` group of the output and each output edge, the states that its `when` allows in which an edge on the related pin moves the output that way | `clk_q_rise`, `clk_q_fall` |
| hidden power | for each input, every state the cell can hold in which the input's edge leaves the output where it is; the `when` names every other input and the output | `hidden_clock` (the clock pin), `hidden_data` (every other input) |
| leakage | every state the cell can hold | `leakage` |

A power group of the output may carry a narrower `when` than its timing group, naming a side
input that moves the energy but not the delay. DFFASRHQNx1's preset and clear power groups with CLK
low carry D, as the kit's do, while their timing groups keep one `when` and the slowest side state.
Where the pin has power groups, every side state of a timing arc must lie in exactly one of them.
A power group whose state is the timing arc's own takes its energies from the timing runs, and any
other runs the grid again in its state for power only.

A side input that a power group's `when` leaves out must move no entry of the group past the
option bound (3 % or 0.03 fJ) between its levels. Every such group is run in each of its states at
the middle slew into the largest load, and a group whose states differ by more is left out of the
Liberty and listed, so it must be split in its skeleton. `reports/asap7_side_inputs.txt` lists these
checks. On DFFASRHQNx1 with CLK low, D moves the SETN preset energy by 0.09 fJ (0.157 against 0.251
fJ on VDD at 40 ps into 5.76 fF, tt), which is why those groups are split.

The job names come from the first cells and cover every output arc, so a latch's D to Q arcs run in
`clk_q_rise` and `clk_q_fall` too. A latch cannot hold a state with its enable open and its output
unlike its data (DHLx1 with CLK high and D unlike Q), so such states are neither run nor written.
Every state of SDFHx1 can be held.

Where a `when` leaves other inputs free, as SI is for SDFHx1's CLK to QN arc with SE low, every
free state (a side state) is run at the grid's middle point (40 ps, 5.76 fF) and the slowest is
measured over the whole grid. The job's table file notes the choice and the delays it compared.
SDFHx1 has two timing and power arcs from CLK, one with `when : "!SE"` (D selected) and one with
`when : "SE"` (SI selected).

A `preset` or `clear` arc is an edge of its related pin after which a control holds the output at
the preset or the clear level. On DFFASRHQNx1 that is RESETN falling (QN rises), SETN falling (QN
falls, with RESETN at either level, because both controls asserted leave QN low), and SETN rising
while RESETN is low (the clear is released and the preset raises QN). The `when` of each arc names
CLK and the other control, because both move the delay: at 40 ps and 5.76 fF, RESETN to QN takes
86.9 ps with CLK low and 100.1 ps with CLK high, and SETN to QN falling takes 63 to 77 ps over the
four states. D moves none of them by more than 0.5 ps, so it is a side state of the timing groups.
It does move the energy with CLK low, so the power groups of those arcs carry D, as the kit's
library splits them. A preset and a clear arc from SETN can share a `when`, so their delay and slew
tables carry the timing type.

What DFFASRHQNx1 does with both controls asserted was found by simulating the kit's netlist
(`ClearPreset.*`, tt). QN is low in every clock and data state, and the gate of the output stage,
the flop's other state, is high, so `clear_preset_var1` is L and `clear_preset_var2` is H. The kit's
library writes L for both, which the output stage's gate contradicts. Released together by the same
80 ps ramp, the controls leave QN low. Released one at a time, the control still asserted sets QN.

ICGx2 has no `ff` or `latch` group. Its `statetable ("CLK ENA SE", "IQ")` is read as a latch. The
rows that set IQ to L or H are where the latch is open (CLK low), the N rows are where it holds, and
the open rows give the data, ENA + SE. GCLK is the `state_function` CLK & IQ, so GCLK is low while
the latch is open and shows the stored value while CLK is high. A statetable is read only with one
node, `-` as the node's present value and open rows that follow one input; any other table fails
with the row that could not be read. GCLK has three timing groups from CLK, as in the kit: one
without `when` (both edges) and two `combinational_fall` groups with the gate enabled
(`(ENA) + (!ENA * SE)`) and disabled (`(!ENA * !SE)`). A power group that two timing arcs cover is
measured once, by the arc with its own `when` where there is one. The disabled gate's CLK fall
still moves GCLK, because a 1 stored before ENA fell keeps GCLK high until CLK falls.

A state is stored by a sequence that starts with the clock closed and the data inputs at the
assignment nearest the wanted levels that leaves the wanted output. The clock opens, closes again
when the state wants it closed, and then each data input that differs moves, one after another.
The choice is checked against the cell's function edge by edge, with RESETN and SETN counted as
data inputs, so a state with a control asserted is reached without a race between the controls.

| cell | storage | output arcs | hidden power stimuli | leakage states |
|---|---|---|---|---|
| DFFHQNx1, DFFLQNx1 | `ff` | CLK to QN | CLK 6, D 8 | 8 |
| DHLx1 | `latch`, open while CLK is high | CLK to Q (`rising_edge`), D to Q (`combinational`) | CLK 4, D 4 (CLK low) | 6 |
| SDFHx1 | `ff`, QN = !(SE ? SI : D) | CLK to QN with SE low and with SE high | CLK 24, D 32, SE 32, SI 32 | 32 |
| DFFASRHQNx1 | `ff` with `clear` (SETN low) and `preset` (RESETN low) | CLK to QN, RESETN to QN (2 `preset` arcs), SETN to QN (4 `clear` and 2 `preset` arcs) | CLK 18, D 20, RESETN 16, SETN 8 | 20 |
| ICGx2 | `statetable`, a latch open while CLK is low, GCLK = CLK & IQ | CLK to GCLK, both edges and two `combinational_fall` arcs | CLK 5, ENA 12, SE 12 | 12 |

### Constraints

A skeleton's input pins carry the constraint groups without tables: `setup_rising` and
`hold_rising` of D to CLK on DFFHQNx1 (`_falling` on DFFLQNx1), and two `min_pulse_width` groups of
CLK with `when : "D"` and `when : "!D"`, as the kit's library has them. Each group gets a
`rise_constraint` and a `fall_constraint` table: for setup and hold the constrained pin's rising and
falling edge by constrained and related pin transition (`constraint_template_7x7`), for a pulse
width the high and the low pulse by the clock's transition (`mpw_constraint_template_7x7`). They are
searched at the middle load of the delay grid, 5.76 fF (`src/characterise/constraint.cpp`).

| group (job) | searched time x | state before the edges | right result |
|---|---|---|---|
| `setup` | the data edge x before the storing clock edge, at the input thresholds | the clock before its storing edge, the data at its old level, the output at the level the old value leaves | the new value stored |
| `hold` | the data edge x after the storing clock edge | the same, with the output at the level the new value leaves | the old value stored |
| `min_pulse_width` | a clock pulse x wide, between the thresholds of its two edges | the clock at the level the pulse leaves, D as the `when` says, the output unlike the value the pulse stores | the value stored |

ICGx2's latch closes on CLK rising, so its setup and hold are taken to that edge, with the other
enable pin low. That is the only state in which the constrained pin moves the stored value, so the
groups without `when` equal those with `when : "!SE"` and `"!ENA"`, as in the kit, and their runs
come from the run cache. What GCLK must do depends on the right result.

| ICGx2 constraint | right result | criterion |
|---|---|---|
| setup rise, hold fall of ENA or SE | a GCLK pulse | the flip-flops' (below) |
| setup fall, hold rise of ENA or SE | no pulse | GCLK stays within 10 % of VDD of its rail from the event's first edge to the end of the run |
| high pulse, gate enabled | GCLK follows the pulse | GCLK comes within 10 % of VDD of VDD between the edges and ends low |
| low pulse, gate enabled | IQ was 0 (ENA rose while CLK was high), the latch takes the 1 | GCLK rises at the pulse's end, the flip-flops' criterion |
| low pulse, gate disabled | GCLK was high, the latch takes the 0 | GCLK falls, and once in its low band it stays there |

For no pulse, the measure is GCLK's largest distance from its rail, so a runt pulse fails the
point. The band starts at the measured event, never in the conditioning, and every trial checks
that the output sits within the band of its rail at the event's first edge; a trial that does not
cannot be judged and fails the entry. The disabled gate has no high pulse to keep, so that
`min_pulse_width` group has a `fall_constraint` only, as in the kit.

DHLx1 is open while CLK is high and closes on CLK falling, so its `setup_falling` and
`hold_falling` are taken to the closing edge. Q follows D while the latch is open, so a setup is
read at the data edge. The value stored after CLK falls must be the new one, and D to Q (from D's
input threshold to Q's last crossing) may be no more than 10 % longer than with D changing well
before the closing edge, so the CLK high time of the bench does not enter the result. A hold keeps
the old value, so Q must not move (the clock gate's criterion for no pulse). A high pulse of CLK
opens the latch on D unlike Q, and Q must follow D and then keep its band. A low pulse stores
nothing, and the kit has no table for it either.

SDFHx1 carries the kit's three groups for each of D, SE and SI and each type, two with a `when` on
the other two pins and one without. A group without `when` must hold in every condition, so where
the pin's groups with `when` of the same type hold between them every side state in which the pin
moves the stored value, its table is their entry-wise largest (the worst condition), and the gate at
unseen points tries it in the state of whichever of them is larger at the point. SDFHx1's D is
covered by `(!SE * SI)` and `(!SE * !SI)`, SE by `(D * !SI)` and `(!D * SI)`, SI by `(D * SE)` and
`(!D * SE)`, and the clock gate's ENA and SE by their one group each. The batch still searches such a
group in its first state, which repeats one of the others and comes from the run cache. A group
without `when` and without covering groups, as on the edge flip-flops, is searched in its first
state.

Every trial restarts from the conditioned state with `.ic`, as the other arcs do, and keeps only
time and the output. A trial passes when the output ends within 10 % of VDD of the right rail and
its last crossing of the output threshold comes no more than 10 % later after the storing edge than
in the reference run, the same stimulus with x far from the clock (the data edge 100 ps plus both
edges' lengths away, a pulse twice its edge's length plus 300 ps wide). The criterion's measure is
that pushout. Larger x passes for every group here. A pulse narrower than its edges is the sum of
the two edge shapes, a runt that never reaches the other rail, as a linear driver gives it.

The search confirms that the high end of its first bracket passes and the low end fails. If both
pass or both fail, it widens the failing side once to -256 ps or +256 ps (1 ps and 641 ps for a pulse
width) and otherwise fails the entry with its reason, and the table is left out and listed. The
first bracket is a linear extrapolation of two neighbouring entries along the row, else along the
column, opening 4 ps wide and doubling while the two neighbours differ by more than its width; else
the plane of three neighbours (4 ps) or one neighbour (16 ps); the first entry of a table starts from
the wide bracket. The bracket halves until it is 0.5 ps wide, and the value written is where the
pushout crosses 10 % between its two ends, so a rerun whose bracket lands elsewhere does not move the
value by the bracket's width. Where the fail end stored the wrong value it has no pushout, so the
bracket halves on until the fail end has one or the bracket is 0.03 ps wide, and the pass end is
written where the fail end still has none; the fail end is never written. A floor rerun starts from
the reference's last bracket. Each entry's
bracket, runs, CPU time and whether it widened are kept in its batch file.

A batch is one cell, one corner and one constraint group, `constraints/asap7/CONFIG/CELL/GROUP.json`,
kept in the repository. `make constraints` makes the missing ones and never runs a kept one again
(the program is an order-only prerequisite), so a later session goes on from them; remove a batch
to run it again. `crossrun plan --cell CELL --corner CORNER --group GROUP --history constraints/asap7`
prints a batch's entries, its runs and CPU time from the runs per entry and CPU time per run of the
kept batches of that group made by the same kind of configuration (a corner's reference, or the same
floor rerun), and whether it fits a 240-minute batch on 2 cores.

The accuracy gate of a written constraint table (`crossrun constraint-gate`) draws unseen points with
a fixed seed per table: one inside the grid, then one in the last interval of both axes. At each it
interpolates the table, moves the value toward passing by the larger of 5 % of its magnitude and 2 ps
and runs the search's own criterion there, which must pass, and moves it toward failure by the same
amount, which must fail. It then searches the boundary from those two runs and reports the table's
measured error and the margin left. When a cell is written (`make lib`) the gate runs at both points
of every table, the cell is written again without the tables that missed, and their misses are kept
in `constraints/gate/CORNER-CELL.tsv` with the measured error, so that they stand in the cell's
`.excluded` list and need a row in `signoff/pending`. CI runs the gate at the first point of every
table of the merged library and fails when one misses.

The option floors of the constraint tables are taken on CI's sub-grid (slews 5, 40 and 320 ps on
both axes) with reltol divided by ten, the other integration method and half the step, each search
from the reference's bracket (`crossrun constraint-floors`); the leakage hold does not enter a
constraint run. A move past 3 % of the value stands in `liberty/asap7/CORNER/CELL.constraint.sensitive`
with the search's end width beside it, and needs its `option:` row.

### Energy

Each state is stored once per job by a conditioning run: a `uic` start from 0 V with every input at
its level, plain 80 ps ramps that store the state, and 300 ps of quiet, at a 5 ps maximum step.
A conditioning run that does not converge is run again at half the step, twice at most, because one
state of SDFHx1 at ff stopped with "Timestep too small" at the end of a data edge at 5 ps and held
at 2.5 ps (`ConditioningRetry.*`). Its
final voltages on the output and on every net inside the cell (396 for DFFHQNx1) become the
deck's `.ic` values, set with `alterparam` and `reset`, so the model card is read once per session.
Every measured run restarts from them without `uic`. ngspice then solves the operating point with
those nets held, which makes the OSDI devices' internal nodes consistent, and releases them at the
start of the transient. The measured edge comes 20 ps into the run and follows the kit's
`normalized_driver_waveform`, scaled so that its 10 to 90 % time is the table's slew. The maximum
step is the smallest of the slew, the output transition and the 80 ps conditioning edge, over 20.

The energy window opens at the measured edge and closes when the charge still to come, estimated
from the decay of each supply's current toward its settled value, is worth less than 0.005 fJ. The
settled value is extrapolated from three slices at the end of the run and is also the leakage that
is taken out of the window. For supply s the charge is Q_s, the load's C_L VDD comes out of Q_VDD
for a rising output and out of Q_VSS for a falling one, and the table of `related_pg_pin` s holds
VDD Q_s / 2. OpenSTA and `signoff` add the groups of both supplies, so their sum is the event's
internal energy.

Hidden power is an input edge while the output holds, written on the input pin with a `when` on
the other inputs and the output. A group holds only the edges that were measured (for DFFHQNx1 the
rising CLK edge exists only where it stores what the flop already holds). Pin capacitance is the
charge through the input probe over the 40 ps edge, divided by VDD; `capacitance` is the largest
state and the ranges hold the smallest and largest.

Every hidden-power point is measured after the standard conditioning of its state, and another
route into the same state moves the figure a little. On SDFHx1 with CLK low, D low, SI high and QN
low, SE falling at 40 ps and 0.72 fF costs 0.639 fJ with SE high since the start and 0.599 fJ when
SE falls and rises again before the edge, 0.039 fJ (6.2 %) apart and inside the playback bound of
0.05 fJ. SE rising in that state moves by 0.0003 fJ (`HiddenHistory.*`, tt).

Leakage is read from a 20 us hold, restarted from the conditioned state with the inputs held at
their levels and a maximum step of 40 ns. The same run saves both supply probes and every input
probe, and each is averaged over the second half of the hold. At DC the current out through VSS,
less the current that the inputs drive into the cell, must equal the current in through VDD, so
both sides measure the cell's static current. We write the VSS side. The VDD side carries a solver
residual of tens of pA in an on pmos that holds a net at VDD. In DFFHQNx1 at ff with CLK low and D
high, that device alone carried 53.6, 40.8, 61.2 and 48.7 pA under the reference, trap, half the
step and the double hold, while the net it feeds lost 9.3 pA. Over the five cells at tt and ff the
VDD side moved past the option bound in 97 of 148 states and the VSS side in one (see the option
floors below). `reports/asap7_leakage_sides.txt` gives both sides of every state at every corner
with their floors, and the gap between them as a figure that never gates. Leakage power is VDD times the reading, written for `related_pg_pin` VDD because OpenSTA
reads leakage of primary power pins only.

Some nets between two off devices settle over microseconds, and in the states where the master
latch is transparent one such net wanders by a few millivolts from step to step, which shows up as
displacement current of about 10 pA on the supply. The mean over microseconds carries none of that
current. The floors rerun every hold at 40 us (`CONFIG.hold`), so a state that still drifts shows
up there.

The VSS probe of one DFFHQNx1 state at tt (CLK and D low, QN high) has a second opinion in the
currents that BSIM-CMG reports for every device with a terminal on VSS
(`LeakageChannels.FlipFlopVssProbeMatchesDeviceCurrents`): 171.5 pA in the channels, 58.2 pA of
GIDL and GISL that leave the off nmos through their bodies, and 1.1 pA of gate tunnelling add up
to 230.800 pA against the probe's 230.798 pA. The channel currents alone fall 25.7 % short, which
is why that narrower comparison stands in `signoff/pending` as a listed miss.

The sign of the input probes cannot be judged from the floors or from the gap, because a flipped
sign moves DFFHQNx1's reading by about 2 %. `LeakyInputInverter.*` holds an inverter with a 1 GOhm
resistor from its input to VSS (and one to VDD). With the input high the resistor draws 700 pA
through the input probe and out through VSS, and the reading must stay where the plain inverter's
is, while the raw VSS side rises by exactly that current. The fault `input_probe_sign` flips the
sign and moves the reading to 1,436 pA.

### Output stage and device fits

The output-stage finder (`src/netlist`) follows the output port through the resistors of the
parasitic network and returns every transistor whose drain or source it reaches, with its gate net,
its other terminal and its fins. DFFHQNx1 and DFFLQNx1 drive QN with one nmos and one pmos of 3 fins,
and ICGx2 drives GCLK with two fingers of each type.

`make devices` fits Sakurai and Newton's nth-power law to DC sweeps of those devices for every
configuration of the run file and every cell (`build/devices/CONFIG/CELL.json`). Each sweep steps
V_GS and V_DS by about 25 mV from 0 to VDD, the fit uses the points above 1 % of the largest
current with Eigen's Levenberg-Marquardt, and six biases halfway between sweep points are
simulated again and compared with the law. `reports/asap7_devices.txt` lists the parameters, the
residuals and that playback. At tt the thresholds are 0.310 V (nmos) and 0.285 V (pmos), the
residuals have an rms of 1.0 and 1.3 % of the largest current, and the unseen biases lie within
0.9 and 2.3 % of it. The figures are reported and never gate anything.

The short-circuit energy of a finger (`src/measure/short_circuit.*`) is taken over the window in
which its gate runs from the nmos threshold to VDD less the pmos threshold, in the direction of the
edge, on the device that turns off. Currents count in the channel's direction. A zero-volt probe in
series with the source then reads the channel current less I_GS, the current of the
gate-to-source capacitance (`cgs` times dV_GS/dt, saved through OSDI), so E_sc is VDD times the
integral of the probe plus I_GS, and VDD times the integral of `ids` alone is the second opinion.
On the test inverter (`tests/cases/sc_inverter.sp`, 20 ps into 2.88 fF at tt) the two differ by
0.0027 fJ, the bound is 0.004 fJ, and a flipped sign of I_GS moves E_sc by 0.0100 fJ. For a 5 ps
edge into 46.08 fF the pmos carries next to no channel current in its window, and E_sc reads
-0.00007 fJ where the probe alone reads -0.0051 fJ.

In the characterised cells, `make_setup` finds the output stage and places a probe `vsc_DEVICE`
in series with the source of every finger, in the channel's direction. The CLK to QN jobs fit the
configuration's devices first, save `ids` and `cgs` of every finger, and record for each point the
summed E_sc of the fingers that turn off, their channel energy, the probe alone, the point's
internal energy (both supplies) and the 10 to 90 % time of the first finger's gate. `make
sc-report` writes `reports/asap7_sc_share.txt` with the share E_sc over the internal energy of
every output arc, its least, median and largest value over the grid, the largest gap between E_sc
and the channel energy, and the R^2 and slope of E_sc = a + b tau over the slew axis at each load.
Beside it stands equation 17 of the first paper (section IV) for the device that turns off, with
theta = 0.65 and K_ap = 1, driven by the configuration's device fit, the cgs of that device in the
linear and saturation regions (read by the device job) and the gate's measured 10 to 90 % time
taken as 80 % of the ramp. The report also gives the K_ap that would make it equal the probe's own
reading, the channel current less I_GS, which is what the paper's equation 12 models.

## Comparing configurations

A run file (TOML, `runs/asap7_tt.toml`) names one reference and any number of candidates. A
candidate inherits every field of the reference and changes some of them.

| key | meaning | default |
|---|---|---|
| `name` | the configuration's name, letters, digits, `-` and `_` | required |
| `kit` | reference only | `asap7` |
| `corner` | VDD, temperature and kit header together (`tt`, `ss`, `ff`) | `tt` |
| `temperature` | overrides the corner's temperature, in C | the kit header's |
| `models` | the model card, `$PDK_ROOT` and `$FLOW_HOME` are expanded | the corner's `7nm_*.pm` |
| `osdi` | reference only, the BSIM-CMG library | the kit's `bsimcmg.osdi` |
| `reltol` | ngspice's `reltol` | `1e-4` |
| `method` | `gear` or `trap` | `gear` |
| `max_step_scale` | multiplies the maximum step of every run (measured, conditioning and hold) | `1` |

A missing file, an unknown key, a value of the wrong type or range and a model file that does not
exist each stop the reader with the file name and line. `crossrun configs --run FILE` lists every
configuration that the file needs simulated:

- the reference and the candidates;
- for a candidate that changes more than one of the model file, the temperature, VDD with its
  kit header and the options, the intermediate configurations that change one at a time in that
  order (`ss` becomes `ss-models-at-tt`, then `ss.temperature` with SS models at 100 C and tt's VDD,
  then `ss` itself);
- for every configuration that is a corner's standard one (reference options, the corner's own card
  and temperature), its four floor reruns `CONFIG.reltol` (reltol / 10), `CONFIG.method` (the
  other integration method), `CONFIG.step` (half the maximum step) and `CONFIG.hold` (leakage
  holds twice as long). The deck does not name its configuration, so the jobs of `CONFIG.hold`
  other than leakage simulate exactly what the reference does and come from the cache.

A configuration that simulates the same thing as another is run once, under the first name.

The option floor of a table entry is its largest move over the four reruns. The request bounds
that move at 3 % of the entry, or 0.03 fJ for energies where that is larger. `crossrun floors`
writes a short summary and the list of arcs that move more (`liberty/asap7/CORNER/CELL.sensitive`).
Those arcs stay in the Liberty and stand in `signoff/pending` as `option:CORNER/ARC` rows with their
move, and `make pending-check` fails until the two lists agree.

`make report` writes `reports/asap7_tt_deltas.txt`. For every candidate, every one-change step and
every cell it counts the entries that both sides wrote, those above the floor and those above it by
kind (delay, slew, output power, hidden power, capacitance, leakage), and gives the largest relative
delta. A delta is above the floor when it exceeds the floor of the corner reference on either side
(`ss` against `tt` takes the larger of the two floors, `ss-models-at-tt` the tt floor). Entries that
only one side wrote are counted and named, and an arc that failed on either side is listed as a
failure and never compared. Each whole candidate then gets a histogram of its relative deltas in
fixed bins.

### Run cache

Every run that succeeds is stored under `CROSSRUN_CACHE` (default `$HOME/.cache/crossrun`, never in
the work tree), and a run whose key is stored is answered from it. The key is the SHA-256 of the
exact text handed to ngspice (every command and deck line since the session started, the
`alterparam` value of every initial condition the circuit holds, the point's `alter` commands, the
`tran` line and the vector names), the ngspice version and the digest of every file that text names
(the model card and `bsimcmg.osdi`). The deck does not name its configuration, so two
configurations that simulate the same runs share their entries. The value is the vector set, compressed
with zlib, beside the run's log. Measurement is never cached. Entries are written under a temporary
name and renamed, and the store keeps at most `CROSSRUN_CACHE_ENTRIES` (200,000) entries, dropping
the least recently used. Each `[[fault]]` command of the sign-off starts from an empty cache inside
its copy.

### Decisions that changed the first design

| first design | here | measured reason |
|---|---|---|
| `.options klu` | ngspice's default sparse solver | KLU aborted the test inverter's falling output with "Timestep too small" at 44 ps, and ran a DFFHQNx1 CLK to QN point at 320 ps 12 times slower than the default solver |
| measured runs start from stored node voltages | as planned, from `.ic` on the output and every net inside the cell, without `uic`; the values are deck parameters changed with `alterparam` and `reset` | with the nets held, ngspice's operating point makes the OSDI internal nodes consistent, and a CLK to QN point matched the same point run whole from a `uic` start (`FlipFlopBench.RestartMatchesTheWholeRun`); 397 `alterparam` commands and a `reset` cost about 0.03 s (ten of them took 0.32 s in the ngspice binary). `snsave` and `snload` fixed the step and stop time of the snapshot, and a DC operating point from nodesets failed gmin and source stepping or settled in the other state |
| leakage of the window is the mean of the settled current before and after | the settled current after the event, extrapolated | after a `uic` start the current 300 ps after the last conditioning edge was still 23 nA on DFFHQNx1, against about 3 nA settled |
| ngspice's default `abstol` (1 pA) | `abstol=1e-11` | with 1 pA a 240 ns hold of DFFHQNx1 took 17 s to over 120 s, most of it on tiny steps near 225 ns; with 10 pA it took 1.3 to 1.8 s and read the same current within 3 % |
| the step of a measured run follows its input slew and output transition | also never above that of an 80 ps edge (4 ps) | the cell's internal nets switch fast under any input slew; a 16 ps step under a 320 ps slew moved hidden-power entries of DFFHQNx1 by up to 0.02 fJ against 4 ps |
| conditioning at a 10 ps step | 5 ps, a sixteenth of its 80 ps edges | at ff two states of each flip-flop failed with "Timestep too small" on a conditioning edge at 10 ps and converged at 5 ps |
| leakage after a 60 ns hold that drifts less than 1 % per 10 ns | the mean over the second half of a 20 us hold restarted from the conditioned state, at a 40 ns maximum step | the 60 ns reading moved by up to 22.7 % under the other method or half the step, because some internal nets take microseconds to settle; with the ngspice binary on the prepared deck, a DC operating point from the end of a 1 us hold flipped QN in two states of DFFHQNx1 and failed in a third, and `abstol` of 1e-13 or 1e-14 for the hold stopped it with "Timestep too small" |
| the energy window closes on the magnitude of each sample's excess current | on the magnitude of each step's mean excess | under `method=trap` the supply probe alternates by about 12 nA from point to point long after the edge (DFFHQNx1 CLK to QN at 20 ps and 2.88 fF), which carries no charge but kept every trap window open; with gear the two rules moved six hidden-power entries of DFFHQNx1 at tt by 0.0003 fJ at most and one pin capacitance by 0.013 %, and left DFFLQNx1 unchanged |

## Figures

The full DFFHQNx1 characterisation at tt and its four floor reruns, each with the five groups run
one after another on one core of an 8-core machine (the five configurations side by side on five
cores) and an empty cache (`make bench BENCH_CONFIG=CONFIG` at commit b3251e2, before the source
probes), as `crossrun summary` prints them:

| configuration | runs | time points | CPU s | of which leakage |
|---|---|---|---|---|
| tt (the reference) | 228 | 172,395 | 135.0 | 9.2 |
| tt.reltol (reltol 1e-5) | 228 | 180,429 | 264.1 | 129.9 |
| tt.method (trap) | 228 | 172,739 | 131.9 | 6.3 |
| tt.step (half the step) | 228 | 332,299 | 229.3 | 10.6 |
| tt.hold (40 us holds) | 228 | 172,547 | 145.7 | 15.7 |

With the source probes, the device fit and the finger waveforms of the CLK to QN runs, `make bench
BENCH_CONFIG=tt` alone on an otherwise idle machine took 131.6 CPU-s (246 runs, 18 of them device
sweeps, playback and cgs points), and the same work took 109.3 CPU-s as CI's fixed sample on its two
cores. The reference takes 2.25 CPU-minutes against 8.3 with the single-run method, which carried the
whole conditioning at the fine step in every run and held leakage at a 5 ps step. The aim of 2
CPU-minutes is not reached and stands in `signoff/pending`. The two CLK to QN groups take 85 of
the 135 s, most of it on 5 ps slews, whose step of 0.25 ps covers the whole run. A lower limit of
1 ps on the step halved their cost on a sub-grid but moved the transition at 5 ps and 0.72 fF by
0.46 %, more than its floor, so it was not taken. Under reltol 1e-5 the holds of the states with a
wandering net take three times the points, which makes leakage the dearest group of that rerun.
In the whole `make compare-tables` of both cells over the 21 configurations, no job took more
than 453 CPU-s for a cell and configuration (ff.reltol of DFFHQNx1).

Every cell at each corner's reference, as the table files of the regeneration at commit e0cd349
record them (all 21 configurations of `runs/asap7_tt.toml`, jobs side by side on six to eight cores
of the 8-core machine, an empty cache at the start):

| cell | tt runs | tt CPU s | ss runs | ss CPU s | ff runs | ff CPU s |
|---|---|---|---|---|---|---|
| DFFHQNx1 | 212 | 142 | 228 | 150 | 228 | 187 |
| DFFLQNx1 | 228 | 138 | 228 | 174 | 228 | 175 |
| DHLx1 | 276 | 104 | 276 | 140 | 276 | 141 |
| SDFHx1 | 1,192 | 1,446 | 1,214 | 1,049 | 1,213 | 1,451 |
| DFFASRHQNx1 | 1,224 | 1,097 | 1,254 | 1,503 | 1,254 | 1,479 |

The whole regeneration, references, floors, candidates and their one-change steps, took 57,531 runs
and 70,869 CPU-s in 525 jobs. DFFASRHQNx1 has about 200 more runs a corner than before, because its
three power groups with CLK low that do not hold the timing arc's slowest state are run over the
grid in their own state. SDFHx1 costs seven to fourteen times DHLx1 because of its 120 hidden-power
stimuli at seven slews each, and at tt its 32 leakage holds take 377 CPU-s. Its floor reruns took
up to 3,590 CPU-s (tt.reltol). Rerun on the new bench with an empty cache, all 30 jobs of DFFHQNx1
and DFFLQNx1 at tt, ss and ff (1,425 runs, 992 CPU-s) wrote Liberty identical line for line to the
files committed before, apart from the comment that names the command.

### Option floors

`reports/asap7_floors.txt` (from `make lib reports`) holds the floors of every cell at tt, ss and
ff. With the reference options (reltol 1e-4, gear, the step rule above, 20 us holds) every delay,
slew, energy and pin capacitance entry holds the bound at every corner, and so does every leakage
state but one of SDFHx1 at ff. One hidden-power arc of SDFHx1 has no floor at tt, because its
half-step rerun failed. The figures come from the regeneration of all five cells at commit e0cd349.

| corner | cells | largest delay or slew move, absolute and relative | largest energy move | leakage states past 3 % |
|---|---|---|---|---|
| tt | DFFHQNx1, DFFLQNx1 | 0.27 ps, 0.42 % | 0.0047 fJ | 0 of 16, at most 0.25 % |
| tt | DHLx1 | 0.28 ps, 0.42 % | 0.0082 fJ | 0 of 6, at most 0.27 % |
| tt | SDFHx1 | 0.27 ps, 0.42 % | 0.0039 fJ | 0 of 32, at most 1.61 % |
| tt | DFFASRHQNx1 | 0.32 ps, 0.41 % | 0.0068 fJ | 0 of 20, at most 0.16 % |
| ss | DFFHQNx1, DFFLQNx1 | 0.24 ps, 0.40 % | 0.0023 fJ | 0 of 16, at most 0.02 % |
| ss | DHLx1 | 0.25 ps, 0.41 % | 0.0044 fJ | 0 of 6, at most 0.01 % |
| ss | SDFHx1 | 0.22 ps, 0.41 % | 0.0042 fJ | 0 of 32, at most 0.11 % |
| ss | DFFASRHQNx1 | 0.27 ps, 0.41 % | 0.0029 fJ | 0 of 20, at most 0.01 % |
| ff | DFFHQNx1, DFFLQNx1 | 0.37 ps, 0.40 % | 0.0155 fJ | 0 of 16, at most 0.62 % |
| ff | DHLx1 | 0.36 ps, 0.42 % | 0.0152 fJ | 0 of 6, at most 1.82 % |
| ff | SDFHx1 | 0.38 ps, 0.42 % | 0.0174 fJ | 1 of 32, 3.97 % |
| ff | DFFASRHQNx1 | 0.37 ps, 0.50 % | 0.0127 fJ | 0 of 20, at most 0.54 % |

The hidden-power arc without a floor is SDFHx1's SI falling with CLK low, D high, SE low and QN
high. In tt.step its 5 ps point crept on steps shorter than 1 fs, 4e-14 s of simulated time in 30 s,
for over an hour. A run is now stopped after 200,000 time points, or after 2,000 in a row shorter
than 1 fs (`RunPointLimit.*`), so that point failed and the arc stands in `signoff/pending`. The
reference and the other three reruns of that arc ran normally.

Leakage was read on the VDD probe until this regeneration, and 97 states of the five cells moved
past the bound at tt and ff (up to 24.1 %). The same runs now give both sides, and
`reports/asap7_leakage_sides.txt` puts their floors side by side.

| corner | states | VDD side past 3 % | VSS side past 3 % (written) | gap between the sides |
|---|---|---|---|---|
| tt | 74 | 44, up to 12.0 % | 0, at most 1.61 % | -7.9 to +11.6 % |
| ss | 74 | 0, at most 1.07 % | 0, at most 0.11 % | -0.4 to +0.9 % |
| ff | 74 | 53, up to 24.1 % | 1, 3.97 % | -13.4 to +22.3 % |

The one state past the bound, SDFHx1 at ff with CLK high, D high, SE and SI low and QN low, moves by
-3.97 % (4.1 pW) when the hold is twice as long, so it still drifts at 20 us. It stands in
`signoff/pending`. We also tried `vntol` of 1 nV for the holds (DFFHQNx1 at ff and its four
reruns, outside the committed runs). It moved the VSS side by 0.01 pW at most and left the VDD side
past the bound in 4 of 8 states (up to 11.3 % under trap), so it was not taken. A DC operating
point from the end of the hold is no way out either, because it flipped QN in three of the eight
states of DFFHQNx1 at tt (ngspice binary on the prepared deck, outside the project's runs). Against
the kit's leakage the written states read 0.68 to 0.78 of it at tt, 0.69 to 0.82 at ss and 0.72 to
0.83 at ff (`reports/kit_power_CORNER.txt`, reported and not a gate).

### Deltas

`reports/asap7_tt_deltas.txt` (from `make report`) compares the candidates of `runs/asap7_tt.toml`
with tt. For DFFHQNx1, with the largest delta of each step:

| candidate or step | entries above the floor | largest delta |
|---|---|---|
| `ss-models-at-tt` (model file only) | 610 of 610 | leakage −33.4 % |
| `tt-100C` (temperature only) | 609 of 610 | leakage ×28.6 |
| `tt-reltol-1e-3` (options only) | 17 of 610 | 0.52 % |
| `ss`, step temperature (`ss.temperature` against `ss-models-at-tt`) | 607 of 610 | leakage ×29.1 |
| `ss`, step VDD and header (`ss` against `ss.temperature`) | 610 of 610 | hidden D energy −39.5 % |
| `ff`, step model file (`ff.models`) | 610 of 610 | leakage +46.4 % |

The model file alone moves every delay, slew and energy entry above its floor. Loosening `reltol`
tenfold moves 17 entries above their floors, by 0.52 % at most. The latch, the scan flip-flop
and the set and reset flip-flop tell the same story: the model file moves 910 of DHLx1's 910
entries, 2,557 of SDFHx1's 2,616 and 3,299 of DFFASRHQNx1's 3,302, and `tt-reltol-1e-3` moves 29,
91 and 142. Two of SDFHx1's 91 are leakage states, whose floors are now a fraction of a percent.
Their largest relative deltas fall on hidden-power entries
that lie near zero, such as the VSS share of SE falling on SDFHx1 (0.00008 fJ at 160 ps), so the
report's absolute columns tell more there. No arc failed in any configuration's reference.

### Short-circuit share

`reports/asap7_sc_share.txt` (from `make sc-report`, part of `make reports`) covers the five
written cells at tt, ss and ff. The output stage's short-circuit energy is a small part of the
internal energy: the share lies between -1.5 % and +3.2 % over every grid, and most points read
slightly negative, because E_sc from the probe with I_GS added back stays below the channel
current's own energy by up to 0.018 fJ on these cells (0.0027 fJ on the test inverter, whose bound
is 0.004 fJ). That gap is larger than the shares themselves and stands in `signoff/pending`. The
linear fit over the slew axis has R^2 from 0.002 to 1.000, so the second paper's claim that
short-circuit energy grows in proportion to the input transition time does not describe these
output stages, whose gate is driven by an internal node and whose E_sc is near zero. Equation 17 of
the first paper gives -0.0007 to 0.040 fJ and the paper's supply-side energy (the probe's own
reading) -0.0163 to +0.0293 fJ. The K_ap that would make them equal lies between -2.29 and
-0.21 on the arcs from CLK of the flip-flops without controls. On the latch it lies between -5.27
and +0.08 for a rising Q, and between -2475 and +148 for a falling Q, and on DFFASRHQNx1 between
-305 and +178, because there equation 17 passes through zero or the probe's reading turns positive.

### Constraints

The constraint batches of DFFHQNx1 and DFFLQNx1 at tt, ss and ff and their sub-grid floors, as their
files record them (`make constraints` with the code of commit df4c76a, seven jobs side by side on the
8-core machine, an empty run cache; `reports/asap7_constraints.txt` lists every table). An entry's
runs count its reference runs and the cell's conditioning:

| cell | corner | entries | runs | runs per entry | CPU s |
|---|---|---|---|---|---|
| DFFHQNx1 | tt | 224 | 1,919 | 8.57 | 1,357 |
| DFFLQNx1 | tt | 224 | 1,971 | 8.80 | 1,401 |
| DFFHQNx1 | ss | 224 | 1,954 | 8.72 | 1,504 |
| DFFLQNx1 | ss | 224 | 2,005 | 8.95 | 1,582 |
| DFFHQNx1 | ff | 224 | 1,807 | 8.07 | 1,499 |
| DFFLQNx1 | ff | 224 | 1,981 | 8.84 | 1,787 |

A setup or hold table takes 6.7 to 10.0 runs an entry and 231 to 681 CPU-s, most where a row's
second difference outgrows the first bracket and the search widens once (0 to 19 of its 49
entries). A pulse-width table takes 11 to 17 runs an entry, because the pulse width grows about with
the slew above 40 ps, so the row extrapolation misses and widens. The first entry of every table
starts from the wide bracket and takes 14 or 15 runs. The floor reruns from the reference's bracket
take 3.2 to 5.6 runs an entry on the sub-grid (48 entries a cell and corner). Half the step doubles
a run's cost, and reltol 1e-5 made DFFHQNx1's hold fall table at tt ten times dearer than its
neighbours (a few runs near a 5 ps edge). A full cell at one corner, references and floors, takes
2,160 to 2,750 CPU-s, so `crossrun plan` puts any group of these cells far inside a 240-minute
batch on two cores.

The gate at two drawn points a table (`reports/constraint_gate_CORNER_CELL.txt`, seed 1) misses at
none of its 96 points. The largest error, written value less the boundary searched there directly,
is +1.266 ps against its 2 ps bound (DFFLQNx1 `setup_falling` rise at tt, 217 and 229 ps, in the last
interval of both axes, where a 160 ps interval is interpolated straight across a bending surface).
The worst margin, bound less error, is 0.734 ps at tt, 0.982 ps at ss and 1.146 ps at ff. At the
points inside the grid the largest error is 1.135 ps.

The floors on the sub-grid move no setup, hold or pulse-width entry by more than 0.44 ps. Five tables
move past 3 % of their value, all holds at a 320 ps data slew whose value lies within 2 ps of zero
(0.69 to 1.96 ps in magnitude, moved by 0.065 to 0.403 ps), and stand in `signoff/pending` as
`option:` rows with the end width of the search beside them. Before the fail end halved on to 0.03 ps
where it had no measure, eleven tables moved past 3 %, four of them by exactly the 0.5 ps bracket.

Two entries of DFFHQNx1 at tt, at 40 ps slews, against sweeps in 0.25 ps steps that write their own
conditioning and edges and read CLK to QN at its first crossing (`ConstraintSweep.*`): the setup
`rise_constraint` searched at that point alone is 8.893 ps (8.882 ps in the committed table, whose
search started from other brackets) and the sweep first passes the 10 % pushout at 9.143 ps, failing
at 8.893 ps (the search runs at its own step, the sweep at 1 ps); the high pulse width with D high is
52.184 ps, where the sweep first passes. The fall table's value at that point is
-2.80 ps, so a swapped rise and fall, as `[[fault]] constraint_rise_fall` plants it, lands 11.9 ps
away from where the sweep first passes and fails the test.

Against the kit's DFFHQNx1 at tt, our setup and hold lie a median 0.2 to 3.1 ps lower (our values
minus the kit's over the 49 entries of each table), and up to 10.4 ps apart, at a 320 ps slew of
the clock or of the data. `signoff` tries each written
constraint at one grid point, at the value plus 2 ps and 30 % short of it, and every cell works and
is disturbed where it should be.

On a small register of the two cells (`sta/register_paths.tcl` on `tests/cases/register_edge.v`,
`make register-paths`, `reports/asap7_register_paths.txt`), OpenSTA now times the same endpoints
with our tt library as with the kit's: a setup and a hold check at each of the three D pins, the
three outputs and the CLK pulse width. The written library used to time only the outputs.

### Clock gate

ICGx2 at tt, ss and ff, as its table and batch files record them (jobs side by side on four to
seven cores of the 8-core machine, made with the code of commit b9ae4e8). The power jobs of all
21 configurations first ran on the kit's load grid. The output groups were then run again on the
grid doubled to 92.16 fF, as the kit's own tables for this cell have it, with the run cache of the
first pass, so their conditioning came from the cache.

| corner | power runs | power CPU s | constraint entries | constraint trials | trials per entry | constraint CPU s |
|---|---|---|---|---|---|---|
| tt | 331 | 154 | 805 | 6,619 | 8.2 | 1,978 |
| ss | 337 | 164 | 805 | 6,870 | 8.5 | 2,320 |
| ff | 294 | 123 | 805 | 6,440 | 8.0 | 2,168 |

Half of the constraint trials come from the run cache, because the groups without `when` repeat
those with it. The tt setup batch also took about 440 runs from a first start that was stopped when
the no-pulse measure was changed to GCLK's distance from its rail, so its CPU time is low by about
300 s. A pulse-width entry takes 14 trials, a setup or hold entry 8.

The gate at two drawn points a table (`reports/constraint_gate_CORNER_ICGx2.txt`, seed 1) misses at
none of its 38 points a corner. The worst margin is 1.726 ps at tt, 0.250 ps at ss and 1.452 ps at
ff. The ss one is the disabled gate's low pulse at a 28.6 ps slew (34.20 ps written, 32.45 ps
direct), where the table bends between 20 and 40 ps. Off-grid playback at two points a condition
(`reports/playback_CORNER_ICGx2.txt`) has a worst ratio to its bound of 0.102 at tt, 0.081 at ss and
0.515 at ff (CLK to GCLK falling with the gate disabled, VSS, 270.7 ps into 79.0 fF). Against the
kit's tables the cell's power has a median error of 4.9 % at tt, 5.7 % at ss and 5.0 % at ff (the
whole library 3.3, 3.8 and 3.7 %). The kit writes GCLK's rise power as a scalar 0 with the whole
pulse in its fall power, so that table is not compared.

The power that clock gating saves is the hidden power of CLK with the gate disabled. At tt and 40
ps it is 0.3147 and -0.0837 fJ for CLK falling and -0.1423 and 0.2558 fJ for CLK rising (VDD and
VSS), 0.3445 fJ a cycle against the kit's 0.3465 fJ. At a 320 ps slew ours is 7 to 14 % below the
kit's. `ClockGateEnergy.*` repeats the 40 ps figures with a deck of its own and agrees within 0.0007
fJ. A start that skips the CLK fall before the rise leaves three stack nodes outside the rails and
moves the rise figure by 0.02 fJ, which is why the conditioning closes the latch first.

GCLK is driven by two nmos and two pmos fingers of three fins. The short-circuit share of its arcs,
summed over the fingers that turn off, lies between -2.3 % and +1.1 % at the three corners, and the
gap between E_sc and the channel current's own energy reaches 0.038 fJ (CLK to GCLK rising at ff),
twice that of the single-finger cells, as `crossrun:sc-gap` in `signoff/pending` records.

Against the kit's tables at tt, the setups of ENA and SE lie a median -1.6 to +0.8 ps from the
kit's (at most 10.4 ps apart) and the holds that keep a GCLK pulse 5.8 to 6.0 ps lower. The holds
whose right result is no pulse lie a median 21 to 22 ps lower (up to 45 ps). GCLK does not back the
kit's figures there. In a sweep of the ENA edge at 40 ps slews (ngspice at tt, 5.76 fF, a 1 ps step,
run for this comparison outside the committed tests), GCLK stays within 0.41 % of VDD of its rail
for every ENA edge from 46.5 ps before the clock to 20 ps before it, and rises fully from 46.7 ps
before it on, so the latch decides within 0.03 ps and the written -46.629 ps lies 0.05 ps on the passing side of
that decision.
The kit's -29.8 ps must come from another criterion, such as one on the latch's own node. The pulse widths agree within 1.2 ps at the median for the enabled gate up to 40 ps
slews, while the kit's grow with the slew above that (321 ps at a 320 ps slew against our 175 ps).
`ClockGateSweep.EnableSetupEntryMatchesAnEnableEdgeSweep` puts the ENA setup rise at 40 ps slews at
51.446 ps written against 51.696 ps where a sweep of the ENA edge in 0.25 ps steps first passes.

`signoff` tries every ICGx2 arc at each corner, its constraints included, and all pass. It leaves
out the enabled gate's high pulse width ("no allowed input sequence shows them"), which the
project's own gate checks at unseen points.

### Latch and scan flip-flop constraints

DHLx1 and SDFHx1 at tt, ss and ff, as their batch files record them (made with the code of commit
a669ff7 on up to eight cores of the 8-core machine, the SDFHx1 references five and six side by
side; an entry's runs count its reference runs and the conditioning). DHLx1 has four 7x7 tables and
two pulse-width rows, 210 entries a corner:

| corner | runs | runs per entry | CPU s | widened entries |
|---|---|---|---|---|
| tt | 1,731 | 8.24 | 858 | 34 |
| ss | 1,823 | 8.68 | 744 | 50 |
| ff | 1,567 | 7.46 | 1,477 | 15 |

A DHLx1 hold keeps Q still, so every trial runs to the end of its band, and at ff its hold tables
take 790 and 431 CPU-s against about 110 s for a setup table. The gate at two points a table
(`reports/constraint_gate_CORNER_DHLx1.txt`) misses none of its 12 points, with a worst margin of
1.504 ps at tt, 0.511 ps at ss and 1.510 ps at ff. Against the kit at tt, our setups lie a median
1.5 ps (rise) and 4.1 ps (fall) higher and our holds 4.6 and 6.1 ps lower, at most 15.2 ps apart.
`LatchSweep.SetupFallEntryMatchesADataEdgeSweepAtTwoHighTimes` sweeps the D edge of the setup fall at
40 ps slews with CLK rising 100 ps and 250 ps before the closing edge: the sweep first passes at
21.901 and 22.151 ps against 21.901 ps written, because D to Q is 0.12 to 0.15 ps shorter after the
shorter high time. The floors move four DHLx1 tables past 3 %, all within 6.2 ps of zero (by 0.057
to 0.467 ps), and the half-step reruns of the hold fall table at tt and ff stopped on a point that
crept on steps under 1 fs, so those tables have no floor. All six stand as `option:` rows.

SDFHx1 has 36 setup and hold tables and four pulse-width rows, 1,792 entries a corner. The groups
without `when` are searched in their first state from the run cache, so about a third of the
trials are cache hits:

| corner | trials | trials per entry | runs simulated | CPU s | widened entries |
|---|---|---|---|---|---|
| tt | 14,154 | 7.9 | 9,601 | 7,568 | 186 |
| ss | 15,004 | 8.4 | 10,158 | 8,397 | 313 |
| ff | 12,900 | 7.2 | 8,756 | 6,080 | 26 |

A simulated run of SDFHx1 costs about 0.8 CPU-s, against 0.3 to 0.5 CPU-s for the smaller cells.
The gate at two points a table (`reports/constraint_gate_CORNER_SDFHx1.txt`) misses none of its 78
to 80 points, with a worst margin of 0.998 ps at tt, 0.556 ps at ss and 1.388 ps at ff. `signoff`
then found the low pulse width storing a 1 (`when` of D high with SE low, or SI high with SE high)
2 ps short at a 5 ps slew at tt and ff, from D high with SE and SI low. That group's `when` allows
four states and the search runs in the first (D low, SE and SI high), which our gate repeats, so
it could not see the others. Those two tables are left out, kept with signoff's reading in
`constraints/signoff/CORNER-SDFHx1.tsv` so that `make lib` leaves them out too, and stand in
`signoff/pending` with the weakness itself (`crossrun:pulse-states`). Against the kit at
tt, the setups lie a median 1.5 to 4.5 ps lower, the holds a median 3.3 ps lower to 2.3 ps higher
and at most 11.8 ps apart. The kit's own groups without `when` are the worst of its groups with one:
before the rule above, our SE setup fall without `when` lay 36 ps below the kit's, and with it 2.0 ps.
`ScanSweep.ScanEnableSetupEntryMatchesAnEdgeSweep` searches the SE setup rise with D high and SI low
at 40 ps slews alone (24.537 ps) against a sweep of the SE edge that first passes at 24.787 ps. The
floors move 20 SDFHx1 tables past 3 %, all within 4.1 ps of zero (eight of them are groups without `when`, whose
search repeats a covering group), and they stand as `option:` rows.

From these costs, the constraint tables of DFFASRHQNx1 (28 tables of 49 entries and eight
pulse-width rows a corner) will need about 9,000 CPU-s a corner for the references and a fifth of
that for the floors, about an hour on eight cores for the three corners. In CI their gate at one
point a table adds about 108 points, some 700 CPU-s, so about six minutes on two cores.

### CI

`.ci/run` on a fresh clone of commit 042272b (the clock gate), pinned to two cores with an empty
HOME, an empty run cache and an empty compiler cache, took 28.7 minutes: build 188 s, unit tests
78 s (472 tests), the fixed sample 50 s, floors and deltas 654 s, merge and the pending check 4 s,
the own checks 397 s and `signoff` 352 s, of which its eight faults took 210 s. The own checks now
play ICGx2 back at 64 points a corner (50 to 56 runs) and run its constraint gate at 19 points a
corner (129 to 143 runs, 44 to 50 CPU-s). `signoff` ends in SIGNOFF PASS: every check of the six
cells passes at every corner, so no `asap7:` row stands in `signoff/pending`. The project's own
rows still stand, so no release is cut. The other six cores of the machine ran constraint batches
during that rehearsal. Floors and deltas ran the same 686 constraint runs as before in 654 s against
926 s, for a reason we have not traced.

`.ci/run` on a fresh clone of commit e0ce6b3 (the constraints of the edge flip-flops), pinned to two
cores with an empty HOME, an empty run cache and an empty compiler cache, took 39.5 minutes: build
246 s, unit tests 84 s (451 tests, of which the two sweeps of `ConstraintSweep.*` take about 50 s),
the fixed sample 85 s, its floors and the `ss-models-at-tt` candidate on the sub-grid of slews 5, 40
and 320 ps at 0.72 and 46.08 fF together with the sample's constraint tables on that sub-grid and
their floors 992 s, merge and the pending check 6 s, the own checks at three corners 456 s (one
playback point a condition, and the constraint gate at one point a table: 48 points, 381 runs) and
`signoff` 500 s, of which its seven faults took 317 s. The sample's constraint sub-grid took 686
runs and 1,292 CPU-s: the reference from the kept brackets 160 runs and 165 CPU-s, reproducing the
kept entries to 0.000 ps, and the three floors the rest, of which reltol 1e-5 on the hold tables
alone took 429 CPU-s. `signoff` ends in SIGNOFF OPEN with only the three ICGx2 `present` rows, and
its arcs check tries 40 constraint items more than before.

Before the constraints, `.ci/run` on commit 2987294 (five cells, leakage on the VSS side) took 23
minutes, and on commit 6374163, before the compiler cache, 37 minutes, of which `signoff` took
1,188 s and its five faults 1,058 s. Each fault builds a fresh CMake tree in a copy of the project
under `/var/tmp`, once without its patch and once with it. CMake now puts ccache in front of the
compiler wherever the machine has it, `.ci/run` gives it an empty folder with `CCACHE_BASEDIR=/`
and `CCACHE_NOHASHDIR=1`, and only `src/characterise/config.cpp` and the tests are compiled with the
tree's folder. A copy's objects then match the main build's, and only the patched file, the
folder's file and the test miss. Two copies of the tree in different folders gave 29 of 31 objects
from the cache and built `test_cell` in 44 s against 5 minutes. The 20 minutes left of the hour
are for the clock gate and the register; the clock gate's enable arcs will need their own sub-grid
budget in runs before they land.

Against the kit's own tables, the written power of the five cells has a median error of 3.2 % at
tt, 3.6 % at ss and 3.6 % at ff over 2,800 points each (`reports/kit_power_CORNER.txt`, bound 40 %).
Every written power table now has a kit table with the same `when`, since DFFASRHQNx1's preset and
clear power groups with CLK low carry D as the kit's do.
The report also lists the ten tables with the largest point error, each with the slew (and load) of
that point and the kit's value and ours there. At every corner the five worst are D or SI
`fall_power` tables of SDFHx1 with CLK high, where the kit's figure lies within 0.03 fJ of zero and
has the other sign from ours in 13 of the 15, while ours reaches 0.16 fJ.
Off-grid playback at two seeded points a condition gives a worst ratio to the bound of 5 % or 0.05
fJ of 0.150 at tt, 0.060 at ss and 0.289 at ff (`reports/playback_CORNER_CELL.txt`, 496 points of
SDFHx1 and 304 of DFFASRHQNx1 at each corner). A measured run that does not converge is run again at half the step, twice
at most, as conditioning is, because one drawn point of SDFHx1 at ff stopped with "Timestep too
small" at its own step (`StepRetry.*`). Every report names the command that made it in its first
line.

## Packages

Eigen 3, GoogleTest, toml++ and zlib come from Debian as the plan names them, and OpenSSL's
libcrypto (`libssl-dev`) gives SHA-256 for the cache keys. nlohmann-json
(`nlohmann-json3-dev`), also from Debian, reads and writes the table files, and Debian's `ccache`
serves repeated builds of the same sources. libngspice, OpenSTA,
Yosys and `signoff` come with the machine.

## Layout

| folder | contents |
|---|---|
| `src/` | `spice`, `netlist` (preparation, internal nets, output stage), `liberty`, `stimulus`, `measure` (including the nth-power fit), `characterise` (bench, jobs, device fits, the constraint search and its gate), `compare` (run files, floors, deltas, kit median, constraint floors and cost, batch plans), `cache` |
| `tools/crossrun.cpp` | the command line |
| `decks/` | the SPICE deck templates of the cell bench and of the device sweeps |
| `runs/` | run files: `asap7_tt.toml` for the library and the report, `asap7_ci.toml` for CI's sub-grid |
| `cells/` | Liberty skeletons: pins, function, `ff`, `latch` or `statetable`, arcs, no tables |
| `liberty/asap7/CORNER/` | the written Liberty, the arcs left out (`.excluded`) and the option-sensitive arcs (`.sensitive`, `.constraint.sensitive`), committed |
| `constraints/asap7/CONFIG/CELL/` | the constraint batches, one a group, with every entry's bracket, runs and CPU time; `constraints/gate/` the tables that missed the gate when their cell was written |
| `sta/` | Tcl for OpenSTA: `register_paths.tcl`, what a small register of the edge flip-flops times |
| `reports/` | short generated reports, committed |
| `signoff/` | the signoff configuration, the locked limits, `pending` |
| `doc/` | `design_review.rst` |
| `tests/` | `unit` (GoogleTest), `cases` (inputs written here), `faults` (deliberate-bug patches) |
