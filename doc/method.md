# Method

A Liberty table of crossrun-power is measured, never copied. The kit's extracted netlist of the cell
is simulated with libngspice and BSIM-CMG, every threshold, grid, unit and driver waveform comes
from the header of the kit's SEQ RVT Liberty of the corner, and the measured tables fill a skeleton
of the cell that names its pins, function and arcs. Six stages lead from the netlist to the written
file.

| stage | where | what it does |
|---|---|---|
| prepare | `src/netlist` | pulls the cell and its `PM_` parasitic subcircuits out of the kit's `.sp`, prefixes devices with `N` for OSDI, drops `w=` and `$` comments, replaces `%`, and puts zero-volt probes on VDD, VSS and every input |
| render | `decks/sequential.sp` | the deck template gets the netlist, the model card, `.temp`, the options and a `.param` and `.ic` entry for every net the cell drives |
| simulate | `src/spice` | one libngspice session per job, one thread, `bg_` runs with the four callbacks, and a log classifier that fails the point on convergence errors, unknown model parameters and missing inputs |
| measure | `src/measure` | crossings, 10 to 90 % slews, supply charges over an energy window, the mean current of a leakage hold |
| tabulate | `src/characterise` | conditioning runs and restarts from them, sweeps on the kit's grids, a progress line per job, tables per arc group in `build/tables/CONFIG/CELL/GROUP.json` |
| write | `src/liberty`, `crossrun write` | fills the cell skeleton in `cells/` with the measured tables under the kit's header, and is the only writer of Liberty |

## Jobs

A simulation job (`crossrun simulate`) covers one cell, one configuration and one arc group
(`clk_q_rise`, `clk_q_fall`, `hidden_clock`, `hidden_data`, `leakage`) and writes tables only, to
`build/tables/CONFIG/CELL/GROUP.json`, so `make -j` runs the groups side by side. The cell job
(`crossrun write`) is the only writer of Liberty. It runs after the reference and floor jobs of its
cell and corner, and it refuses tables that any configuration other than the corner's standard one
made. The output arcs run on the kit's delay grid, 5 to 320 ps by 0.72 to 46.08 fF, except where a
cell of stronger drive declares its `max_capacitance` in its skeleton. ICGx2 declares 92.16 fF, as
the kit does, and its loads are the grid doubled (1.44 to 92.16 fF), as in the kit's own tables of
the cell. Hidden events keep 0.72 fF on the output, and constraint searches 5.76 fF, for every cell.
A point that fails is never filled. Its arc is left out of the written cell and listed in
`liberty/asap7/CORNER/CELL.excluded`, and `make pending-check` fails until `signoff/pending` has a
row `arc:CORNER/ARC` for it.

## Cells and their stimuli

Every cell is described by its skeleton, `cells/CELL.lib`: the pins, the output's function, the
`ff`, `latch` or `statetable` group, and the output's `timing` and `internal_power` groups without
tables. One bench serves every cell. It reads the skeleton and derives every stimulus from the
cell's function, and `crossrun arcs --cell CELL` prints them without simulating.

| stimulus | states | job |
|---|---|---|
| output arc | for each `timing` group of the output and each output edge, the states that its `when` allows in which an edge on the related pin moves the output that way | `clk_q_rise`, `clk_q_fall` |
| hidden power | for each input, every state the cell can hold in which the input's edge leaves the output where it is, with a `when` that names every other input and the output | `hidden_clock` (the clock pin), `hidden_data` (every other input) |
| leakage | every state the cell can hold | `leakage` |

A power group of the output may carry a narrower `when` than its timing group, naming a side input
that moves the energy but not the delay. DFFASRHQNx1's preset and clear power groups with CLK low
carry D, as the kit's do, while their timing groups keep one `when` and the slowest side state.
Where the pin has power groups, every side state of a timing arc must lie in exactly one of them. A
power group whose state is the timing arc's own takes its energies from the timing runs, and any
other runs the grid again in its state for power only.

A side input that a power group's `when` leaves out must move no entry of the group past the option
bound (3 % or 0.03 fJ) between its levels. Every such group is run in each of its states at the
middle slew into the largest load, and a group whose states differ by more is left out of the
Liberty and listed, so it must be split in its skeleton. `reports/asap7_side_inputs.txt` lists these
checks. On DFFASRHQNx1 with CLK low, D moves the SETN preset energy by 0.09 fJ (0.157 against 0.251
fJ on VDD at 40 ps into 5.76 fF, tt), which is why those groups are split.

The job names come from the first cells and cover every output arc, so a latch's D to Q arcs run in
`clk_q_rise` and `clk_q_fall` too. A latch cannot hold a state with its enable open and its output
unlike its data (DHLx1 with CLK high and D unlike Q), so such states are neither run nor written.
Every state of SDFHx1 can be held.

Where a `when` leaves other inputs free, as SI is for SDFHx1's CLK to QN arc with SE low, every free
state (a side state) is run at the grid's middle point (40 ps, 5.76 fF) and the slowest is measured
over the whole grid. The job's table file notes the choice and the delays it compared. SDFHx1 has
two timing and power arcs from CLK, one with `when : "!SE"` (D selected) and one with `when : "SE"`
(SI selected).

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
node, `-` as the node's present value and open rows that follow one input. Any other table fails
with the row that could not be read. GCLK has three timing groups from CLK, as in the kit: one
without `when` (both edges) and two `combinational_fall` groups with the gate enabled (`(ENA) +
(!ENA * SE)`) and disabled (`(!ENA * !SE)`). A power group that two timing arcs cover is measured
once, by the arc with its own `when` where there is one. The disabled gate's CLK fall still moves
GCLK, because a 1 stored before ENA fell keeps GCLK high until CLK falls.

A state is stored by a sequence that starts with the clock closed and the data inputs at the
assignment nearest the wanted levels that leaves the wanted output. The clock opens, closes again
when the state wants it closed, and then each data input that differs moves, one after another. The
choice is checked against the cell's function edge by edge, with RESETN and SETN counted as data
inputs, so a state with a control asserted is reached without a race between the controls. We call
this the conditioning.

The conditioning is not how a design reaches every state. The nearest assignment in our search
order stores DFFASRHQNx1's 1 with SETN asserted under the clock edge and SDFHx1's value through SI
with SE high. Some nets inside these cells lie between two series devices that are both off, and
such a net keeps whatever voltage the last moves left on it, for example the net between the D and
the clock nmos of DFFASRHQNx1's input stage. No `when` can name that, so every state is also reached
the way a design reaches it, which we call the functional history. The value that the state holds
(or that its asserted controls force) is clocked in through the first data input that the next
state names, with every clear and preset released and the other inputs at levels under which the
next state follows that input (SE low, for SDFHx1 and ICGx2). The other inputs then move one at a
time in the skeleton's order. With one data input the two sequences are the same, so DFFHQNx1,
DFFLQNx1 and DHLx1 have one history in every state. `crossrun arcs --cell CELL` marks the hidden
stimuli and constraint states whose functional history differs.

| cell | storage | output arcs | hidden power stimuli | leakage states |
|---|---|---|---|---|
| DFFHQNx1, DFFLQNx1 | `ff` | CLK to QN | CLK 6, D 8 | 8 |
| DHLx1 | `latch`, open while CLK is high | CLK to Q (`rising_edge`), D to Q (`combinational`) | CLK 4, D 4 (CLK low) | 6 |
| SDFHx1 | `ff`, QN = !(SE ? SI : D) | CLK to QN with SE low and with SE high | CLK 24, D 32, SE 32, SI 32 | 32 |
| DFFASRHQNx1 | `ff` with `clear` (SETN low) and `preset` (RESETN low) | CLK to QN, RESETN to QN (2 `preset` arcs), SETN to QN (4 `clear` and 2 `preset` arcs) | CLK 18, D 20, RESETN 16, SETN 8 | 20 |
| ICGx2 | `statetable`, a latch open while CLK is low, GCLK = CLK & IQ | CLK to GCLK, both edges and two `combinational_fall` arcs | CLK 5, ENA 12, SE 12 | 12 |

## Constraints

A skeleton's input pins carry the constraint groups without tables: `setup_rising` and `hold_rising`
of D to CLK on DFFHQNx1 (`_falling` on DFFLQNx1), and two `min_pulse_width` groups of CLK with `when
: "D"` and `when : "!D"`, as the kit's library has them. Each group gets a `rise_constraint` and a
`fall_constraint` table: for setup and hold the constrained pin's rising and falling edge by
constrained and related pin transition (`constraint_template_7x7`), for a pulse width the high and
the low pulse by the clock's transition (`mpw_constraint_template_7x7`). They are searched at the
middle load of the delay grid, 5.76 fF (`src/characterise/constraint.cpp`).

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

For no pulse, the measure is GCLK's largest distance from its rail, so a runt pulse fails the point.
The band starts at the measured event, never in the conditioning, and every trial checks that the
output sits within the band of its rail at the event's first edge. A trial that does not cannot be
judged and fails the entry. The disabled gate has no high pulse to keep, so that `min_pulse_width`
group has a `fall_constraint` only, as in the kit.

DHLx1 is open while CLK is high and closes on CLK falling, so its `setup_falling` and `hold_falling`
are taken to the closing edge. Q follows D while the latch is open, so a setup is read at the data
edge. The value stored after CLK falls must be the new one, and D to Q (from D's input threshold to
Q's last crossing) may be no more than 10 % longer than with D changing well before the closing
edge, so the CLK high time of the bench does not enter the result. A hold keeps the old value, so Q
must not move (the clock gate's criterion for no pulse). A high pulse of CLK opens the latch on D
unlike Q, and Q must follow D and then keep its band. A low pulse stores nothing, and the kit has no
table for it either.

SDFHx1 carries the kit's three groups for each of D, SE and SI and each type, two with a `when` on
the other two pins and one without. A group without `when` must hold in every condition, so where
the pin's groups with `when` of the same type hold between them every side state in which the pin
moves the stored value, its table is their entry-wise largest (the worst condition), and the gate at
unseen points tries it in the state of whichever of them is larger at the point. SDFHx1's D is
covered by `(!SE * SI)` and `(!SE * !SI)`, SE by `(D * !SI)` and `(!D * SI)`, SI by `(D * SE)` and
`(!D * SE)`, and the clock gate's ENA and SE by their one group each. The batch still searches such
a group in its first state, which repeats one of the others and comes from the run cache. A group
without `when` and without covering groups, as on the edge flip-flops, is searched in its first
state. Where a covering table is left out (its search failed or it missed the gate), the group
without `when` is left out with it and listed in `.excluded` for the covering table's reason, so
the pending check asks for its row.

A pulse width must hold in every state that its `when` allows, so it is searched in each of them
and written as their entry-wise largest. Every constraint state, of any group, whose functional
history differs from its conditioning is searched from both as well (see below). For each side
assignment that the `when` allows, the pulse starts from the output level under which it stores a
value, or failing that from one under which it moves the output. SDFHx1's four groups allow four states each, and the enabled clock gate's two
allow three (ENA and SE at 1 and 0, 0 and 1, and 1 and 1). The flip-flops' and the latch's groups
with `when : "D"` or `"!D"` allow one, and the disabled gate's one. The states of a table follow each
other in its batch under the table's arc, each point with its state, and a state whose search fails
leaves the table out with the state in its reason. `crossrun arcs --cell CELL` lists the states.
The gate at unseen points tries a table of several states in the state whose kept table is largest
at the point, which it reads from the cell's batches (`--constraints`), and it refuses a written
table that is not the entry-wise largest of those batches. Searching only the first state wrote
SDFHx1's low pulse storing a 1 2 ps short at a 5 ps slew, with D high and SE and SI low, where
`signoff` found the cell still failing (case H1 of the design review).

DFFASRHQNx1 carries the kit's 30 constraint groups: setup and hold of D and two pulse widths of
CLK, with the controls released, and for each of RESETN and SETN a recovery and a removal to CLK, a
non-sequential setup and hold to the other control (with `when` CLK, !CLK and none) and a low pulse
width. Each is a race of two edges, the constrained one and the related one, and the stimulus is
found from the cell's logic: for each side state that the `when` allows, the two edges are applied
in the right order (the constrained edge first for a recovery or a non-sequential setup, last for a
removal or a non-sequential hold) and in the other, and the state counts where the two orders end
at different values. The output may move at one of the two edges, which the criterion then reads,
or at neither, so it must stay within its band.

| group | state before | right order | what QN must do |
|---|---|---|---|
| recovery of RESETN (D high, SETN high) | RESETN low, QN high | RESETN released, then CLK rises | fall at the clock edge, the flip-flops' criterion |
| removal of RESETN | the same | CLK rises, then RESETN is released | stay high |
| recovery of SETN (D low, RESETN high) | SETN low, QN low | SETN released, then CLK rises | rise at the clock edge |
| removal of SETN | the same | CLK rises, then SETN is released | stay low |
| non-sequential setup of RESETN to SETN | both low, QN low | RESETN released, then SETN | stay low |
| non-sequential hold of RESETN to SETN | the same | SETN released, then RESETN | rise with SETN's release |
| non-sequential setup of SETN to RESETN | the same | SETN released, then RESETN | rise with SETN's own release |
| non-sequential hold of SETN to RESETN | the same | RESETN released, then SETN | stay low |
| low pulse of RESETN (CLK as the `when` says, D either way) | QN low | RESETN low for x | rise and stay high after the release |
| low pulse of SETN | QN high | SETN low for x | fall and stay low |

A recovery or removal depends on how the control's state was reached. The standard conditioning
stores the state with a clock pulse under the asserted control, and after that the cell lets go of
RESETN about 2 ps later than when RESETN was asserted last with no clock edge under it (at tt and
40 ps slews, CLK to QN was 106.9 ps against 101.2 ps with the release 30 ps after the clock edge).
`signoff` reaches the state the second way, and found the removal written from the first way short
at ss and ff. Each recovery and removal is therefore searched in both histories, as two states of
its table ("clocked" and "asserted last", the second conditioned by `asserted_sequence`), and the
larger entry is written.

The control released last decides QN. With both asserted QN is low, as `ClearPreset.*` showed on the
kit's netlist, and `AsyncSweep.NonSequentialHoldEntryMatchesAReleaseSweep` runs both controls
moving at tt: from both low with CLK high, SETN is released and RESETN 250 ps after it, or in 0.25 ps
steps from 4.7 ps before to 0.7 ps after it, and QN rises with SETN's release and keeps its level
from 2.96 ps before on, where the search gives 2.71 ps before. An
assertion changes nothing that the order of the edges could decide, so these groups have a rise
table only, as in the kit. A race of the two releases is the same event seen from either control,
so the non-sequential setup of RESETN to SETN and the hold of SETN to RESETN are one table with its
axes swapped, and so are the other two. The groups without `when` are the entry-wise largest of the
groups that cover them: the recovery and removal of each control by its one group with `when`, the
non-sequential checks by their CLK and !CLK groups.

Every trial restarts from the conditioned state with `.ic`, as the other arcs do, and keeps only
time and the output. A trial passes when the output ends within 10 % of VDD of the right rail and
its last crossing of the output threshold comes no more than 10 % later after the storing edge than
in the reference run, the same stimulus with x far from the clock (the data edge 100 ps plus both
edges' lengths away, a pulse twice its edge's length plus 300 ps wide). The criterion's measure is
that pushout. Larger x passes for every group here. A pulse narrower than its edges is the sum of
the two edge shapes, a runt that never reaches the other rail, as a linear driver gives it.

The search confirms that the high end of its first bracket passes and the low end fails. If both
pass or both fail, it widens the failing side once to -256 ps or +256 ps (1 ps and 641 ps for a
pulse width) and otherwise fails the entry with its reason, and the table is left out and listed.
The first bracket is a linear extrapolation of two neighbouring entries along the row, else along
the column, opening 4 ps wide and doubling while the two neighbours differ by more than its width.
Without such neighbours it is the plane of three neighbours (4 ps) or one neighbour (16 ps), and the
first entry of a table starts from the wide bracket. The bracket halves until it is 0.5 ps wide, and
the value written is where the pushout crosses 10 % between its two ends, so a rerun whose bracket
lands elsewhere does not move the value by the bracket's width. Where the fail end stored the wrong
value it has no pushout, so the bracket halves on until the fail end has one or the bracket is 0.03
ps wide, and the pass end is written where the fail end still has none. The fail end is never
written. A floor rerun starts from the reference's last bracket. Each entry's bracket, runs, CPU
time and whether it widened are kept in its batch file.

A constraint state whose functional history differs is searched again from it in a batch of its
own, `GROUP-functional.json` beside `GROUP.json`, so that the kept batches stand as they are. The
writer takes the entry-wise larger of a table's two batches, and the gate tries the state and
history whose kept table is largest at its point. DFFASRHQNx1 has six such batches (hold, pulse
widths, recovery, removal and the two non-sequential groups), SDFHx1 and ICGx2 three each (setup,
hold and pulse widths), and `crossrun constraint-jobs --cell CELL` lists a cell's batches. The low
CLK pulse that stores DFFASRHQNx1's 0 with D low shows why. At ss and a 5 ps slew it needs 41.91 ps
from the conditioning and 45.05 ps from the functional history, so a table searched from the
conditioning alone lets STA pass a pulse that the state a design reaches does not take. The
restored histories of the hidden points (see Energy) are not searched for
constraints.

A batch is one cell, one corner and one constraint group,
`constraints/asap7/CONFIG/CELL/GROUP.json`, kept in the repository. `make constraints` makes the
missing ones and never runs a kept one again (the program is an order-only prerequisite), so a later
session goes on from them. Remove a batch to run it again. `crossrun plan --cell CELL --corner
CORNER --group GROUP --history constraints/asap7` prints a batch's entries (a pulse width once for
each of its states; `--slews` and `--loads` count a sub-grid), its runs and CPU time
from the runs per entry and CPU time per run of the kept batches of that group made by the same kind
of configuration (a corner's reference, or the same floor rerun), and whether it fits a 240-minute
batch on 2 cores.

The accuracy gate of a written constraint table (`crossrun constraint-gate`) draws unseen points
with a fixed seed per table: one inside the grid, then one in the last interval of both axes. At
each it interpolates the table, moves the value toward passing by the larger of 5 % of its magnitude
and 2 ps and runs the search's own criterion there, which must pass, and moves it toward failure by
the same amount, which must fail. It then searches the boundary from those two runs and reports the
table's measured error and the margin left. When a cell is written (`make lib`) the gate runs at
both points of every table, the cell is written again without the tables that missed, and their
misses are kept in `constraints/gate/CORNER-CELL.tsv` with the measured error, so that they stand in
the cell's `.excluded` list and need a row in `signoff/pending`. CI runs the gate at the first point
of every table of the merged library and fails when one misses.

The option floors of the constraint tables are taken on CI's sub-grid (slews 5, 40 and 320 ps on
both axes) with reltol divided by ten, the other integration method and half the step, each search
from the reference's bracket (`crossrun constraint-floors`). The leakage hold does not enter a
constraint run. A move past 3 % of the value stands in
`liberty/asap7/CORNER/CELL.constraint.sensitive` with the search's end width beside it, and needs
its `option:` row.

## Energy

Each state is stored once per job by a conditioning run: a `uic` start from 0 V with every input at
its level, plain 80 ps ramps that store the state, and 300 ps of quiet, at a 5 ps maximum step. A
conditioning run that does not converge is run again at half the step, twice at most, because one
state of SDFHx1 at ff stopped with "Timestep too small" at the end of a data edge at 5 ps and held
at 2.5 ps (`ConditioningRetry.*`). Its final voltages on the output and on every net inside the cell
(396 for DFFHQNx1) become the deck's `.ic` values, set with `alterparam` and `reset`, so the model
card is read once per session. Every measured run restarts from them without `uic`. ngspice then
solves the operating point with those nets held, which makes the OSDI devices' internal nodes
consistent, and releases them at the start of the transient. The measured edge comes 20 ps into the
run and follows the kit's `normalized_driver_waveform`, scaled so that its 10 to 90 % time is the
table's slew. The maximum step is the smallest of the slew, the output transition and the 80 ps
conditioning edge, over 20. A measured run that does not converge is run again at half the step,
twice at most, as conditioning is, because one drawn point of SDFHx1 at ff stopped with "Timestep
too small" at its own step (`StepRetry.*`).

The energy window opens at the measured edge and closes when the charge still to come, estimated
from the decay of each supply's current toward its settled value, is worth less than 0.005 fJ. The
settled value is extrapolated from three slices at the end of the run and is also the leakage that
is taken out of the window. For supply s the charge is Q_s, the load's C_L VDD comes out of Q_VDD
for a rising output and out of Q_VSS for a falling one, and the table of `related_pg_pin` s holds
VDD Q_s / 2. OpenSTA and `signoff` add the groups of both supplies, so their sum is the event's
internal energy.

Hidden power is an input edge while the output holds, written on the input pin with a `when` on the
other inputs and the output. A group holds only the edges that were measured (for DFFHQNx1 the
rising CLK edge exists only where it stores what the flop already holds). Pin capacitance is the
charge through the input probe over the 40 ps edge, divided by VDD. `capacitance` is the largest
state, and the ranges hold the smallest and largest.

Every hidden-power point is measured from each history of its state: the conditioning, the
functional one where it differs (see the cells' stimuli above), and, in a cell where any state has
two (SDFHx1, DFFASRHQNx1 and ICGx2), each of these again with one whole clock cycle on the same
levels before its storing edge (`conditioned-restored`, `functional-restored`). Both plain histories
start from the uic start with a single storing edge, which always changes the value; in the restored
ones the last storing edge stores the value that the cell already holds, as in a scan shift of two
equal bits or any cycle whose data does not change. A net between two devices that are both off is
left at one voltage by the one edge and at another by the other. So SDFHx1 has two or four histories
in every state, DFFASRHQNx1 and ICGx2 likewise, and DFFHQNx1, DFFLQNx1 and DHLx1 one.

The route into a state can move a hidden event by more than the playback bound. DFFASRHQNx1's D
rising with CLK high and QN low costs 0.087 fJ after the conditioning and 0.032 fJ after the
functional history (ff, 40 ps, 0.72 fF, the sum of both supplies,
`FunctionalHistory.HiddenPointServesBothHistories`). SDFHx1's CLK falling with D low, SE and SI high
and QN low costs 0.834 fJ after the conditioning, 0.868 fJ after the functional history, 0.797 fJ
after the restored conditioning and 0.832 fJ after the restored functional history (ff, 5 ps).
The entries written are the pair that every history meets within the playback bound, each supply's
entry and their sum, since OpenSTA adds them. Of the pairs that do, the one whose worst ratio to
the bound is least is taken: 0.833 fJ in the second example, which meets a scan route that stores
SI's 1 twice with 20 ps edges of the kit's waveform (0.796 fJ) within 0.73 of the bound
(`FunctionalHistory.HiddenPointServesRestoredHistory`). Where no pair does, the arc is left out and
listed with the spread of its histories.
`reports/asap7_hidden_histories.txt` gives every arc of more than one history at its worst slew.
The off-grid playback (`crossrun playback`) runs a hidden point from each of these histories and
holds each supply's table and their sum to the bound. Between two slews a table is read on the
straight line between its entries. Where the histories bend away from that line by more than the
bound leaves room, the table gains slews between the kit's: `cells/added_slews.tsv` names the corner,
the arc, the slews and the reason, every configuration of that corner runs them, the floors too, and
the written table carries them in its own `index_1`, which OpenSTA reads in place of its template's.
The cell's playback report lists them. One table has one: DFFASRHQNx1's CLK falling with D low and
both controls asserted gains 220 ps at ff (see the results, Against the kit and off the grid). A table that the playback at two points a
condition finds past the bound is left out when its cell is written, and listed with its error
(`liberty/asap7/CORNER/CELL.playback-misses`, read by `crossrun write --playback-misses`); no table
is left out so at present.

Output arcs are still measured from the conditioning alone. At ff two of their power groups miss
the functional history by more than the bound (`FunctionalHistory.OutputArcsAtFf`, a known miss in
`signoff/pending`), while their delays agree within 0.12 ps.

Routes other than these move some figures as well. On SDFHx1 with CLK low, D low, SI high and
QN low, SE falling at 40 ps and 0.72 fF costs 0.639 fJ after the conditioning and 0.599 fJ when SE
falls and rises again before the edge (`HiddenHistory.*`, tt), 0.039 fJ apart.

## Leakage

Leakage is read from a 20 us hold, restarted from the conditioned state with the inputs held at
their levels and a maximum step of 40 ns. The same run saves both supply probes and every input
probe, and each is averaged over the second half of the hold. At DC the current out through VSS,
less the current that the inputs drive into the cell, must equal the current in through VDD, so both
sides measure the cell's static current. We write the VSS side. The VDD side carries a solver
residual of tens of pA in an on pmos that holds a net at VDD. In DFFHQNx1 at ff with CLK low and D
high, that device alone carried 53.6, 40.8, 61.2 and 48.7 pA under the reference, trap, half the
step and the double hold, while the net it feeds lost 9.3 pA. Over the five cells at tt and ff the
VDD side moved past the option bound in 97 of 148 states and the VSS side in one (see the option
floors in [Results](results.md)). `reports/asap7_leakage_sides.txt` gives both sides of every state
at every corner with their floors, and the gap between them as a figure that never gates. Leakage
power is VDD times the reading, written for `related_pg_pin` VDD because OpenSTA reads leakage of
primary power pins only.

Some nets between two off devices settle over microseconds, and in the states where the master latch
is transparent one such net wanders by a few millivolts from step to step, which shows up as
displacement current of about 10 pA on the supply. The mean over microseconds carries none of that
current. The floors rerun every hold at 40 us (`CONFIG.hold`), so a state that still drifts shows up
there.

The VSS probe of one DFFHQNx1 state at tt (CLK and D low, QN high) has a second opinion in the
currents that BSIM-CMG reports for every device with a terminal on VSS
(`LeakageChannels.FlipFlopVssProbeMatchesDeviceCurrents`): 171.5 pA in the channels, 58.2 pA of GIDL
and GISL that leave the off nmos through their bodies, and 1.1 pA of gate tunnelling add up to
230.800 pA against the probe's 230.798 pA. The channel currents alone fall 25.7 % short, which is
why that narrower comparison stands in `signoff/pending` as a listed miss.

The sign of the input probes cannot be judged from the floors or from the gap, because a flipped
sign moves DFFHQNx1's reading by about 2 %. `LeakyInputInverter.*` holds an inverter with a 1 GOhm
resistor from its input to VSS (and one to VDD). With the input high the resistor draws 700 pA
through the input probe and out through VSS, and the reading must stay where the plain inverter's
is, while the raw VSS side rises by exactly that current. The fault `input_probe_sign` flips the
sign and moves the reading to 1,436 pA.

## Output stage and device fits

The output-stage finder (`src/netlist`) follows the output port through the resistors of the
parasitic network and returns every transistor whose drain or source it reaches, with its gate net,
its other terminal and its fins. DFFHQNx1 and DFFLQNx1 drive QN with one nmos and one pmos of 3
fins, and ICGx2 drives GCLK with two fingers of each type.

`make devices` fits Sakurai and Newton's nth-power law to DC sweeps of those devices for every
configuration of the run file and every cell (`build/devices/CONFIG/CELL.json`). Each sweep steps
V_GS and V_DS by about 25 mV from 0 to VDD, the fit uses the points above 1 % of the largest current
with Eigen's Levenberg-Marquardt, and six biases halfway between sweep points are simulated again
and compared with the law. `reports/asap7_devices.txt` lists the parameters, the residuals and that
playback. At tt the thresholds are 0.310 V (nmos) and 0.285 V (pmos), the residuals have an rms of
1.0 and 1.3 % of the largest current, and the unseen biases lie within 0.9 and 2.3 % of it. The
figures are reported and never gate anything.

The short-circuit energy of a finger (`src/measure/short_circuit.*`) is taken over the window in
which its gate runs from the nmos threshold to VDD less the pmos threshold, in the direction of the
edge, on the device that turns off. Currents count in the channel's direction. A zero-volt probe in
series with the source then reads the channel current less I_GS, the current of the gate-to-source
capacitance (`cgs` times dV_GS/dt, saved through OSDI), so E_sc is VDD times the integral of the
probe plus I_GS, and VDD times the integral of `ids` alone is the second opinion. On the test
inverter (`tests/cases/sc_inverter.sp`, 20 ps into 2.88 fF at tt) the two differ by 0.0027 fJ, the
bound is 0.004 fJ, and a flipped sign of I_GS moves E_sc by 0.0100 fJ. For a 5 ps edge into 46.08 fF
the pmos carries next to no channel current in its window, and E_sc reads -0.00007 fJ where the
probe alone reads -0.0051 fJ.

In the characterised cells, `make_setup` finds the output stage and places a probe `vsc_DEVICE` in
series with the source of every finger, in the channel's direction. The CLK to QN jobs fit the
configuration's devices first, save `ids` and `cgs` of every finger, and record for each point the
summed E_sc of the fingers that turn off, their channel energy, the probe alone, the point's
internal energy (both supplies) and the 10 to 90 % time of the first finger's gate. `make sc-report`
writes `reports/asap7_sc_share.txt` with the share E_sc over the internal energy of every output
arc, its least, median and largest value over the grid, the largest gap between E_sc and the channel
energy, and the R^2 and slope of E_sc = a + b tau over the slew axis at each load. Beside it stands
equation 17 of the first paper (section IV) for the device that turns off, with theta = 0.65 and
K_ap = 1, driven by the configuration's device fit, the cgs of that device in the linear and
saturation regions (read by the device job) and the gate's measured 10 to 90 % time taken as 80 % of
the ramp. The report also gives the K_ap that would make it equal the probe's own reading, the
channel current less I_GS, which is what the paper's equation 12 models.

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

- the reference and the candidates,
- for a candidate that changes more than one of the model file, the temperature, VDD with its
  kit header and the options, the intermediate configurations that change one at a time in that
  order (`ss` becomes `ss-models-at-tt`, then `ss.temperature` with SS models at 100 C and tt's VDD,
  then `ss` itself),
- for every configuration that is a corner's standard one (reference options, the corner's own card
  and temperature), its four floor reruns `CONFIG.reltol` (reltol / 10), `CONFIG.method` (the
  other integration method), `CONFIG.step` (half the maximum step) and `CONFIG.hold` (leakage
  holds twice as long). The deck does not name its configuration, so the jobs of `CONFIG.hold`
  other than leakage simulate exactly what the reference does and come from the cache.

A configuration that simulates the same thing as another is run once, under the first name.

The option floor of a table entry is its largest move over the four reruns. The specification bounds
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

## The clock-gated register

The register `rtl/reg8_cg.v` is where the six cells first work together, so it is mapped, proven and
reported at every corner (`make register`). Yosys maps it with the flow's own ASAP7 synthesis
settings, read from the platform's `config.mk`: the cells not to use, the ABC script
`abc_speed.script`, the driver cell and load in `-constr`, and the flow's whole list of the corner's
Liberty files less the sequential one (AO, INVBUF, OA and SIMPLE). With INVBUF and SIMPLE alone
`abc` stopped with status B, so the list is never cut. Before `dfflibmap`, every register bit's
cell is renamed after the bit it holds (`rename -wire -suffix _reg`), so the netlist names its flops
`cleared[4]_reg` or `stage[3]_reg` as a synthesis tool would.

The proof reads the RTL and the netlist with the same Verilog models of the six cells and flattens
both. Yosys cannot read ICGx2's `statetable`, and a black box would prove nothing about it, so the
models are what both sides share, and `signoff`'s logic check holds each of them to the transistors
at every corner. `clk2fflogic -nopeepopt` turns every flop and latch into logic on one global clock,
and `miter -equiv` with `sat -tempinduct -set-init-zero` proves the miter. The default peephole
rewrite replaces ICGx2's latch with a new flop under a generated name, so it is turned off.

The miter compares every state point besides the outputs. An instance named `NAME[BIT]_reg` is
compared with that bit of the RTL, and an instance that the RTL holds too (the clock gate, the scan
flop) with its own model's state. On the outputs alone the induction was still undecided at 20
steps, because with EN low a gated register can hold a difference for any number of cycles. With
the state points it closes at length 1. A proof of the stronger miter is also a proof of the
outputs, and a netlist whose flop names do not match the RTL fails rather than passes.

Power comes from OpenSTA's `report_power` at 1 GHz with a propagated clock. An ideal clock has
OpenSTA read the clock pins' internal power at a 0 ps transition, below the table grid, which put
one flop's figure 4 % off its tables at 52 ps. The same netlist is reported once with our merged
library and once with the kit's sequential library in its place, both beside the kit's
combinational libraries of the corner.

## Run cache

Every run that succeeds is stored under `CROSSRUN_CACHE` (default `$HOME/.cache/crossrun`, never in
the work tree), and a run whose key is stored is answered from it. The key is the SHA-256 of the
exact text handed to ngspice (every command and deck line since the session started, the
`alterparam` value of every initial condition the circuit holds, the point's `alter` commands, the
`tran` line and the vector names), the ngspice version and the digest of every file that text names
(the model card and `bsimcmg.osdi`). The deck does not name its configuration, so two configurations
that simulate the same runs share their entries. The value is the vector set, compressed with zlib,
beside the run's log. Measurement is never cached. Entries are written under a temporary name and
renamed, and the store keeps at most `CROSSRUN_CACHE_ENTRIES` (200,000) entries, dropping the least
recently used. Each `[[fault]]` command of the sign-off starts from an empty cache inside its copy.

## Decisions that changed the first design

| first design | here | measured reason |
|---|---|---|
| `.options klu` | ngspice's default sparse solver | KLU aborted the test inverter's falling output with "Timestep too small" at 44 ps, and ran a DFFHQNx1 CLK to QN point at 320 ps 12 times slower than the default solver |
| measured runs start from stored node voltages | as planned, from `.ic` on the output and every net inside the cell, without `uic`, with the values held as deck parameters changed with `alterparam` and `reset` | with the nets held, ngspice's operating point makes the OSDI internal nodes consistent, and a CLK to QN point matched the same point run whole from a `uic` start (`FlipFlopBench.RestartMatchesTheWholeRun`); 397 `alterparam` commands and a `reset` cost about 0.03 s (ten of them took 0.32 s in the ngspice binary). `snsave` and `snload` fixed the step and stop time of the snapshot, and a DC operating point from nodesets failed gmin and source stepping or settled in the other state |
| leakage of the window is the mean of the settled current before and after | the settled current after the event, extrapolated | after a `uic` start the current 300 ps after the last conditioning edge was still 23 nA on DFFHQNx1, against about 3 nA settled |
| ngspice's default `abstol` (1 pA) | `abstol=1e-11` | with 1 pA a 240 ns hold of DFFHQNx1 took 17 s to over 120 s, most of it on tiny steps near 225 ns; with 10 pA it took 1.3 to 1.8 s and read the same current within 3 % |
| the step of a measured run follows its input slew and output transition | also never above that of an 80 ps edge (4 ps) | the cell's internal nets switch fast under any input slew; a 16 ps step under a 320 ps slew moved hidden-power entries of DFFHQNx1 by up to 0.02 fJ against 4 ps |
| conditioning at a 10 ps step | 5 ps, a sixteenth of its 80 ps edges | at ff two states of each flip-flop failed with "Timestep too small" on a conditioning edge at 10 ps and converged at 5 ps |
| leakage after a 60 ns hold that drifts less than 1 % per 10 ns | the mean over the second half of a 20 us hold restarted from the conditioned state, at a 40 ns maximum step | the 60 ns reading moved by up to 22.7 % under the other method or half the step, because some internal nets take microseconds to settle; with the ngspice binary on the prepared deck, a DC operating point from the end of a 1 us hold flipped QN in two states of DFFHQNx1 and failed in a third, and `abstol` of 1e-13 or 1e-14 for the hold stopped it with "Timestep too small" |
| the energy window closes on the magnitude of each sample's excess current | on the magnitude of each step's mean excess | under `method=trap` the supply probe alternates by about 12 nA from point to point long after the edge (DFFHQNx1 CLK to QN at 20 ps and 2.88 fF), which carries no charge but kept every trap window open; with gear the two rules moved six hidden-power entries of DFFHQNx1 at tt by 0.0003 fJ at most and one pin capacitance by 0.013 %, and left DFFLQNx1 unchanged |

