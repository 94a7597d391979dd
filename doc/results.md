# Results

Every figure here comes from the project's own ngspice runs, and each names the command and the
commit of the code that made it. The committed reports name their command in their first line.

## Cost of one cell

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
BENCH_CONFIG=tt` alone on an otherwise idle machine (recorded with the CI run of commit bed977a)
took 131.6 CPU-s (246 runs, 18 of them device sweeps, playback and cgs points), and the same work
took 109.3 CPU-s as CI's fixed sample on its two cores. The reference takes 2.25 CPU-minutes against
8.3 with the single-run method, which carried the whole conditioning at the fine step in every run
and held leakage at a 5 ps step. The aim of 2 CPU-minutes is not reached and stands in
`signoff/pending`. The two CLK to QN groups take 85 of the 135 s, most of it on 5 ps slews, whose
step of 0.25 ps covers the whole run. A lower limit of 1 ps on the step halved their cost on a
sub-grid but moved the transition at 5 ps and 0.72 fF by 0.46 %, more than its floor, so it was not
taken. Under reltol 1e-5 the holds of the states with a wandering net take three times the points,
which makes leakage the dearest group of that rerun. In the whole `make compare-tables` of both
cells over the 21 configurations at commit b3251e2, no job took more than 453 CPU-s for a cell and
configuration (ff.reltol of DFFHQNx1).

## The regeneration of five cells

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

The whole regeneration (references, floors, candidates and their one-change steps) took 57,531 runs
and 70,869 CPU-s in 525 jobs. DFFASRHQNx1 has about 200 more runs a corner than before, because its
three power groups with CLK low that do not hold the timing arc's slowest state are run over the
grid in their own state. SDFHx1 costs seven to fourteen times DHLx1 because of its 120 hidden-power
stimuli at seven slews each, and at tt its 32 leakage holds take 377 CPU-s. Its floor reruns took up
to 3,590 CPU-s (tt.reltol). Rerun on the new bench with an empty cache (recorded at commit f801e3b),
all 30 jobs of DFFHQNx1 and DFFLQNx1 at tt, ss and ff (1,425 runs, 992 CPU-s) wrote Liberty
identical line for line to the files committed before, apart from the comment that names the
command.

## Option floors

`reports/asap7_floors.txt` (from `make lib reports`) holds the floors of every cell at tt, ss and
ff. With the reference options (reltol 1e-4, gear, the step rule of [Method](method.md), 20 us
holds) every delay, slew, energy and pin capacitance entry holds the bound at every corner, and so
does every leakage state but one of SDFHx1 at ff. One hidden-power arc of SDFHx1 has no floor at tt,
because its half-step rerun failed. The figures come from the regeneration of all five cells at
commit e0cd349.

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
`signoff/pending`. We also tried `vntol` of 1 nV for the holds (DFFHQNx1 at ff and its four reruns,
outside the committed runs). It moved the VSS side by 0.01 pW at most and left the VDD side past the
bound in 4 of 8 states (up to 11.3 % under trap), so it was not taken. A DC operating point from the
end of the hold is no way out either, because it flipped QN in three of the eight states of DFFHQNx1
at tt (ngspice binary on the prepared deck, outside the project's runs). Against the kit's leakage
the written states read 0.68 to 0.78 of it at tt, 0.69 to 0.82 at ss and 0.72 to 0.83 at ff
(`reports/kit_power_CORNER.txt` of `make reports` at commit 2987294, reported and not a gate).

## Deltas

`reports/asap7_tt_deltas.txt` compares the candidates of `runs/asap7_tt.toml` with tt. It was
written by `make report` at commit 042272b, and its part on the five cells comes from the tables of
the regeneration at commit e0cd349. For DFFHQNx1, with the largest delta of each step:

| candidate or step | entries above the floor | largest delta |
|---|---|---|
| `ss-models-at-tt` (model file only) | 610 of 610 | leakage −33.4 % |
| `tt-100C` (temperature only) | 609 of 610 | leakage ×28.6 |
| `tt-reltol-1e-3` (options only) | 17 of 610 | 0.52 % |
| `ss`, step temperature (`ss.temperature` against `ss-models-at-tt`) | 607 of 610 | leakage ×29.1 |
| `ss`, step VDD and header (`ss` against `ss.temperature`) | 610 of 610 | hidden D energy −39.5 % |
| `ff`, step model file (`ff.models`) | 610 of 610 | leakage +46.4 % |

The model file alone moves every delay, slew and energy entry above its floor. Loosening `reltol`
tenfold moves 17 entries above their floors, by 0.52 % at most. The latch, the scan flip-flop and
the set and reset flip-flop tell the same story: the model file moves 910 of DHLx1's 910 entries,
2,557 of SDFHx1's 2,616 and 3,299 of DFFASRHQNx1's 3,302, and `tt-reltol-1e-3` moves 29, 91 and 142.
Two of SDFHx1's 91 are leakage states, whose floors are now a fraction of a percent. Their largest
relative deltas fall on hidden-power entries that lie near zero, such as the VSS share of SE falling
on SDFHx1 (0.00008 fJ at 160 ps), so the report's absolute columns tell more there. No arc failed in
any configuration's reference.

## Short-circuit share

`make sc-report` (part of `make reports`) at commit 33aa1c7 wrote `reports/asap7_sc_share.txt` for
the five cells written then, at tt, ss and ff. The output stage's short-circuit energy is a small
part of the internal energy. The share lies between -1.5 % and +3.2 % over every grid, and most
points read slightly negative, because E_sc from the probe with I_GS added back stays below the
channel current's own energy by up to 0.018 fJ on these cells (0.0027 fJ on the test inverter, whose
bound is 0.004 fJ). That gap is larger than the shares themselves and stands in `signoff/pending`.
The linear fit over the slew axis has R^2 from 0.002 to 1.000, so the second paper's claim that
short-circuit energy grows in proportion to the input transition time does not describe these output
stages, whose gate is driven by an internal node and whose E_sc is near zero. Equation 17 of the
first paper gives -0.0007 to 0.040 fJ and the paper's supply-side energy (the probe's own reading)
-0.0163 to +0.0293 fJ. The K_ap that would make them equal lies between -2.29 and -0.21 on the arcs
from CLK of the flip-flops without controls. On the latch it lies between -5.27 and +0.08 for a
rising Q, and between -2475 and +148 for a falling Q, and on DFFASRHQNx1 between -305 and +178,
because there equation 17 passes through zero or the probe's reading turns positive.

## Constraints of the edge flip-flops

The constraint batches of DFFHQNx1 and DFFLQNx1 at tt, ss and ff and their sub-grid floors, as their
files record them (`make constraints` with the code of commit df4c76a, seven jobs side by side on
the 8-core machine, an empty run cache). `reports/asap7_constraints.txt` lists every table. An
entry's runs count its reference runs and the cell's conditioning:

| cell | corner | entries | runs | runs per entry | CPU s |
|---|---|---|---|---|---|
| DFFHQNx1 | tt | 224 | 1,919 | 8.57 | 1,357 |
| DFFLQNx1 | tt | 224 | 1,971 | 8.80 | 1,401 |
| DFFHQNx1 | ss | 224 | 1,954 | 8.72 | 1,504 |
| DFFLQNx1 | ss | 224 | 2,005 | 8.95 | 1,582 |
| DFFHQNx1 | ff | 224 | 1,807 | 8.07 | 1,499 |
| DFFLQNx1 | ff | 224 | 1,981 | 8.84 | 1,787 |

A setup or hold table takes 6.7 to 10.0 runs an entry and 231 to 681 CPU-s, most where a row's
second difference outgrows the first bracket and the search widens once (0 to 19 of its 49 entries).
A pulse-width table takes 11 to 17 runs an entry, because the pulse width grows about with the slew
above 40 ps, so the row extrapolation misses and widens. The first entry of every table starts from
the wide bracket and takes 14 or 15 runs. The floor reruns from the reference's bracket take 3.2 to
5.6 runs an entry on the sub-grid (48 entries a cell and corner). Half the step doubles a run's
cost, and reltol 1e-5 made DFFHQNx1's hold fall table at tt ten times dearer than its neighbours (a
few runs near a 5 ps edge). A full cell at one corner, references and floors, takes 2,160 to 2,750
CPU-s, so `crossrun plan` puts any group of these cells far inside a 240-minute batch on two cores.

The gate at two drawn points a table (`reports/constraint_gate_CORNER_CELL.txt`, seed 1) misses at
none of its 96 points. The largest error, written value less the boundary searched there directly,
is +1.266 ps against its 2 ps bound (DFFLQNx1 `setup_falling` rise at tt, 217 and 229 ps, in the
last interval of both axes, where a 160 ps interval is interpolated straight across a bending
surface). The worst margin, bound less error, is 0.734 ps at tt, 0.982 ps at ss and 1.146 ps at ff.
At the points inside the grid the largest error is 1.135 ps.

The floors on the sub-grid move no setup, hold or pulse-width entry by more than 0.44 ps. Five
tables move past 3 % of their value, all holds at a 320 ps data slew whose value lies within 2 ps of
zero (0.69 to 1.96 ps in magnitude, moved by 0.065 to 0.403 ps), and stand in `signoff/pending` as
`option:` rows with the end width of the search beside them. Before the fail end halved on to 0.03
ps where it had no measure, eleven tables moved past 3 %, four of them by exactly the 0.5 ps
bracket.

Two entries of DFFHQNx1 at tt, at 40 ps slews, against sweeps in 0.25 ps steps that write their own
conditioning and edges and read CLK to QN at its first crossing (`ConstraintSweep.*`): the setup
`rise_constraint` searched at that point alone is 8.893 ps (8.882 ps in the committed table, whose
search started from other brackets) and the sweep first passes the 10 % pushout at 9.143 ps, failing
at 8.893 ps (the search runs at its own step, the sweep at 1 ps). The high pulse width with D high
is 52.184 ps, where the sweep first passes. The fall table's value at that point is -2.80 ps, so a
swapped rise and fall, as `[[fault]] constraint_rise_fall` plants it, lands 11.9 ps away from where
the sweep first passes and fails the test.

Against the kit's DFFHQNx1 at tt, our setup and hold lie a median 0.2 to 3.1 ps lower (our values
minus the kit's over the 49 entries of each table), and up to 10.4 ps apart, at a 320 ps slew of the
clock or of the data. `signoff` tries each written constraint at one grid point, at the value plus 2
ps and 30 % short of it, and every cell works and is disturbed where it should be.

On a small register of the two cells (`sta/register_paths.tcl` on `tests/cases/register_edge.v`,
`make register-paths` at commit df4c76a, `reports/asap7_register_paths.txt`), OpenSTA now times the
same endpoints with our tt library as with the kit's: a setup and a hold check at each of the three
D pins, the three outputs and the CLK pulse width. The written library used to time only the
outputs.

## Clock gate

ICGx2 at tt, ss and ff, as its table and batch files record them (jobs side by side on four to seven
cores of the 8-core machine, made with the code of commit b9ae4e8). The power jobs of all 21
configurations first ran on the kit's load grid. The output groups were then run again on the grid
doubled to 92.16 fF, as the kit's own tables for this cell have it, with the run cache of the first
pass, so their conditioning came from the cache.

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
whole library 3.3, 3.8 and 3.7 %). The kit writes GCLK's rise power as a scalar 0, so that table is not compared, and
`reports/kit_power_CORNER.txt` names it with our value at the grid's middle point (0.7513 fJ at tt
for 40 ps and 11.52 fF, summed over both supplies, 0.5837 fJ at ss and 1.001 fJ at ff).

The kit's fall power is near ours, so it does not carry the rising edge's energy either. A deck of
its own (`tests/cases/clock_gate_cycle.sp`, run by `ClockGateCycle.*` at commit 03dee1c) runs the
enabled gate at tt with 40 ps ramps on CLK into 11.52 fF for four 1 ns periods and takes each
supply's charge over the last period, less leakage and C_L VDD^2. The cycle is 1.4848 fJ (0.7424 fJ
from each supply, the last two periods 0.0003 fJ apart). Our four CLK to GCLK tables add up to
1.4972 fJ there and the kit's to 0.7994 fJ, so the second simulation confirms our sum and shows that
the kit's library leaves out about half of the enabled gate's clock energy. Our rise pair lies
0.012 fJ above the deck's rise half (the fall pair within 0.001 fJ), a gap that has not been traced
and that the test's tolerance of 0.025 fJ covers, against 0.75 fJ for the rise pair.

The power that clock gating saves is the hidden power of CLK with the gate disabled. At tt and 40 ps
it is 0.3147 and -0.0837 fJ for CLK falling and -0.1423 and 0.2558 fJ for CLK rising (VDD and VSS),
0.3445 fJ a cycle against the kit's 0.3465 fJ. At a 320 ps slew ours is 7 to 14 % below the kit's.
`ClockGateEnergy.*` repeats the 40 ps figures with a deck of its own and agrees within 0.0007 fJ. A
start that skips the CLK fall before the rise leaves three stack nodes outside the rails and moves
the rise figure by 0.02 fJ, which is why the conditioning closes the latch first.

GCLK is driven by two nmos and two pmos fingers of three fins. The short-circuit share of its arcs,
summed over the fingers that turn off, lies between -2.3 % and +1.1 % at the three corners, and the
gap between E_sc and the channel current's own energy reaches 0.038 fJ (CLK to GCLK rising at ff),
twice that of the single-finger cells, as `crossrun:sc-gap` in `signoff/pending` records.

Against the kit's tables at tt, the setups of ENA and SE lie a median -1.6 to +0.8 ps from the kit's
(at most 10.4 ps apart) and the holds that keep a GCLK pulse 5.8 to 6.0 ps lower. The holds whose
right result is no pulse lie a median 21 to 22 ps lower (up to 45 ps). GCLK does not back the kit's
figures there. In a sweep of the ENA edge at 40 ps slews (ngspice at tt, 5.76 fF, a 1 ps step, run
for this comparison outside the committed tests), GCLK stays within 0.41 % of VDD of its rail for
every ENA edge from 46.5 ps before the clock to 20 ps before it, and rises fully from 46.7 ps before
it on, so the latch decides within 0.03 ps and the written -46.629 ps lies 0.05 ps on the passing
side of that decision. The kit's -29.8 ps must come from another criterion, such as one on the
latch's own node. The pulse widths agree within 1.2 ps at the median for the enabled gate up to 40
ps slews, while the kit's grow with the slew above that (321 ps at a 320 ps slew against our 175
ps). `ClockGateSweep.EnableSetupEntryMatchesAnEnableEdgeSweep` puts the ENA setup rise at 40 ps
slews at 51.446 ps written against 51.696 ps where a sweep of the ENA edge in 0.25 ps steps first
passes.

`signoff` tries every ICGx2 arc at each corner, its constraints included, and all pass. It leaves
out the enabled gate's high pulse width ("no allowed input sequence shows them"), which the
project's own gate checks at unseen points.

## Latch and scan flip-flop constraints

DHLx1 and SDFHx1 at tt, ss and ff, as their batch files record them (made with the code of commit
a669ff7 on up to eight cores of the 8-core machine, the SDFHx1 references five and six side by
side). An entry's runs count its reference runs and the conditioning. DHLx1 has four 7x7 tables and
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
`LatchSweep.SetupFallEntryMatchesADataEdgeSweepAtTwoHighTimes` sweeps the D edge of the setup fall
at 40 ps slews with CLK rising 100 ps and 250 ps before the closing edge: the sweep first passes at
21.901 and 22.151 ps against 21.901 ps written, because D to Q is 0.12 to 0.15 ps shorter after the
shorter high time. The floors move four DHLx1 tables past 3 %, all within 6.2 ps of zero (by 0.057
to 0.467 ps), and the half-step reruns of the hold fall table at tt and ff stopped on a point that
crept on steps under 1 fs, so those tables have no floor. All six stand as `option:` rows.

SDFHx1 has 36 setup and hold tables and four pulse-width rows, 1,792 entries a corner. The groups
without `when` are searched in their first state from the run cache, so about a third of the trials
are cache hits:

| corner | trials | trials per entry | runs simulated | CPU s | widened entries |
|---|---|---|---|---|---|
| tt | 14,154 | 7.9 | 9,601 | 7,568 | 186 |
| ss | 15,004 | 8.4 | 10,158 | 8,397 | 313 |
| ff | 12,900 | 7.2 | 8,756 | 6,080 | 26 |

A simulated run of SDFHx1 costs about 0.8 CPU-s, against 0.3 to 0.5 CPU-s for the smaller cells. The
gate at two points a table (`reports/constraint_gate_CORNER_SDFHx1.txt`) misses none of its 78 to 80
points, with a worst margin of 0.998 ps at tt, 0.556 ps at ss and 1.388 ps at ff. `signoff` then
found the low pulse width storing a 1 (`when` of D high with SE low, or SI high with SE high) 2 ps
short at a 5 ps slew at tt and ff, from D high with SE and SI low. That group's `when` allows four
states and the search runs in the first (D low, SE and SI high), which our gate repeats, so it could
not see the others. Those two tables were left out until every state was searched (see pulse
widths in every state below). Against the kit at tt, the
setups lie a median 1.5 to 4.5 ps lower, the holds a median 3.3 ps lower to 2.3 ps higher and at
most 11.8 ps apart. The kit's own groups without `when` are the worst of its groups with one: before
the rule above, our SE setup fall without `when` lay 36 ps below the kit's, and with it 2.0 ps.
`ScanSweep.ScanEnableSetupEntryMatchesAnEdgeSweep` searches the SE setup rise with D high and SI low
at 40 ps slews alone (24.537 ps) against a sweep of the SE edge that first passes at 24.787 ps. The
floors move 20 SDFHx1 tables past 3 %, all within 4.1 ps of zero (eight of them are groups without
`when`, whose search repeats a covering group), and they stand as `option:` rows.

From these costs, the constraint tables of DFFASRHQNx1 (28 tables of 49 entries and eight
pulse-width rows a corner) will need about 9,000 CPU-s a corner for the references and a fifth of
that for the floors, about an hour on eight cores for the three corners. In CI their gate at one
point a table adds about 108 points, some 700 CPU-s, so about six minutes on two cores.

## Pulse widths in every state

The pulse-width batches of SDFHx1 and ICGx2 were searched again at tt, ss and ff in every state that
their `when` allows (the code of commit 53ba045, `make` on the 24 batch files, six jobs side by side
on the 8-core machine with an empty run cache), and both cells were written again at each corner with
the gate at two points a table. Each table's first state repeats the search that was kept before to
the last digit (every entry of all 36 tables with more than one state), and the power tables
simulated again for the writing came out byte for byte the same.

| batch | tt runs | tt CPU-s | ss runs | ss CPU-s | ff runs | ff CPU-s |
|---|---|---|---|---|---|---|
| SDFHx1 reference (4 tables of 4 states) | 1,526 | 811 | 1,473 | 825 | 1,614 | 801 |
| SDFHx1 reltol, method, step on the sub-grid | 722 | 726 | 656 | 549 | 721 | 796 |
| ICGx2 reference (2 tables of 3 states and one of 1) | 663 | 287 | 648 | 282 | 707 | 313 |
| ICGx2 reltol, method, step on the sub-grid | 348 | 196 | 273 | 174 | 396 | 239 |

Before, SDFHx1's pulse batch took 383 runs and 195 CPU-s at tt, and ICGx2's 291 runs and 131 CPU-s.

Searching every state moved SDFHx1's low pulses by several picoseconds at the fast slews, and
everything else by less than 0.14 ps. The low pulse storing a 1 is set by D high with SE and SI low
at nearly every slew, the state where `signoff` found the first-state table short, and it moved by
+5.87 ps at tt (25.98 to 31.85 ps at 5 ps), +8.59 ps at ss and +4.52 ps at ff. The low pulse storing
a 0, which passed `signoff`'s single try, was short in the same way and is set by D, SE low and SI
high at every slew: +3.95 ps at tt, +6.53 ps at ss and +2.79 ps at ff, all at 5 ps. The high pulses
moved by at most 0.13 ps, and ICGx2's enabled pulses by at most 0.054 ps (the low pulse at ff,
320 ps). No floor rerun moves a rebuilt table past 3 %, so no `option:` row was added.

The gate at two points a table passes at every point of both cells. The pulse tables are tried in
the state that sets them there, and their margins lie between 1.24 and 9.2 ps for SDFHx1 and between
0.25 and 7.1 ps for ICGx2 (`reports/constraint_gate_CORNER_CELL.txt`). `ScanSweep.LowPulseStoringAOneHoldsInTheStateThatWasShort`
runs the low pulse storing a 1 at tt and 5 ps in the state that was short: the cell stores the 1 at
the written 31.848 ps (pushout 0.0999 against 0.1, since this state sets the entry) and fails 2 ps
below it (0.1736).

## Constraints of the set and reset flip-flop

DFFASRHQNx1's 36 constraint tables were searched at tt, ss and ff with the code of commits 91a4e04
and ada157c (`make` on the 84 batch files, up to eight jobs side by side on the 8-core machine, one
run cache for all of them), then the cell was written at each corner with the gate at two points a
table. The power tables simulated again for the writing came out byte for byte the same. A
non-sequential setup of one control and the hold of the other are the same race, so their batches
answer each other's runs from the run cache.

| corner | reference runs | answered from the cache | reference CPU-s | entries | floor runs | floor CPU-s |
|---|---|---|---|---|---|---|
| tt | 7,210 | 4,620 | 6,950 | 1,456 | 1,990 | 3,175 |
| ss | 7,680 | 5,080 | 7,984 | 1,456 | 1,817 | 3,415 |
| ff | 6,709 | 4,237 | 6,281 | 1,456 | 2,067 | 3,238 |

The tt non-sequential hold batch and the ss reltol floor of the removal were written a second time
by a second `make` that found every trial in the run cache, so their files record 0 runs. Their
first writing took 1,434 runs and 1,784 CPU-s, and 56 runs and 123 CPU-s, and the table above
counts those. Every table's runs and CPU time are in `reports/asap7_constraints.txt`. A setup, hold,
recovery or removal entry takes 7 to 10 trials and a pulse width 13 to 14.

At 40 ps slews and tt the searches come close to the kit's tables: the RESETN recovery -30.38 ps
against -29.84 ps, its removal 34.96 against 37.46 ps, SETN's 30.45 against 31.09 ps, and the
non-sequential checks within 6 ps. Over whole tables our values lie a median 0.3 to 3.9 ps below the
kit's at tt (hold -0.3, setup -2.8, recovery -3.4, removal -2.7, non-sequential -3.4 and -3.9 ps) and
at most 22 ps apart, with the same pattern at ss and ff. The pulse widths agree within 1.4 ps at the
median at tt and part at large slews, where the kit's grow with the slew (up to 135 ps apart at 320
ps).

The gate at two points a table misses none, with a worst margin of 0.881 ps at tt, 1.405 ps at ss
and 1.299 ps at ff (`reports/constraint_gate_CORNER_DFFASRHQNx1.txt`). The floors move D's setup
and hold past 3 % in 12 tables, all within 7 ps of zero (by 0.039 to 0.273 ps), and SETN's removal
at tt in two (8.72 to 9.18 ps under half the step), which stand as `option:` rows.

A first writing searched every table from the standard conditioning only, which reaches a control's
state with a clock pulse under the asserted control. `signoff` then found the RESETN removal with
`when : "(D * SETN)"` short at ss and ff at CLK 160 ps and RESETN 80 ps (75.4 ps written at ss, the
cell still failing at 79.17 ps, and 41.96 ps at ff failing at 44.06 ps), from the state reached by
its own sequence. The recovery and removal batches were therefore searched again with a second
state each, the control asserted last with no clock edge under it (the code of commit 8517c6f, the
first state answered from the run cache), and the larger is written:

| group | tt | ss | ff |
|---|---|---|---|
| RESETN removal, asserted last less clocked | +1.41 to +12.03 ps | +1.92 to +13.40 ps | +1.50 to +8.18 ps |
| SETN removal | +0.29 to +4.01 ps | +0.86 to +5.55 ps | 0.00 to +3.00 ps |
| RESETN recovery | -9.55 to -1.32 ps | -9.69 to -1.66 ps | -5.46 to -1.18 ps |
| SETN recovery | -1.97 to -0.49 ps | -3.40 to -1.05 ps | -1.29 to -0.21 ps |

The asserted history sets every removal entry and the clocked one every recovery entry. At ff,
CLK 160 ps and RESETN 80 ps the removal is now 46.34 ps against `signoff`'s failing 44.06 ps. The
second state cost 781 to 903 runs and 1,052 to 1,353 CPU-s a corner for the removal and 718 to 959
runs and 529 to 871 CPU-s for the recovery. With both histories `signoff`'s arcs check passes every
item of the cell, and the gate the margins above.

## Two histories of a state

SDFHx1, DFFASRHQNx1 and ICGx2 run more than one history in their states (see the method's stimuli
and Energy). Their constraint states of 12 functional batches a corner were searched from the
functional history with a build of the code that became commit 025f7df, the jobs up to eight side
by side on the 8-core machine from a run cache that held only an earlier attempt's runs. Their
power jobs, every group in the reference and its four floors (225 jobs, because the writer needs
them all), were run with the code of commit 8eb4487, which measures every hidden point from each of
its two or four histories, the jobs seven to ten side by side on the 8-core machine from an empty run
cache. Each cell was then written at each corner with the gate's misses kept from its writing at
commit 3a0530a, since no constraint table has changed, and its floors were taken as `make lib`
takes them. The written output-arc, constraint, capacitance and leakage lines are those written
before, line for line.

| corner | power, references (runs, CPU-s) | power, four floors | constraints, references (runs, from the cache, CPU-s) | constraints, three floors |
|---|---|---|---|---|
| tt | 6,012, 4,252 | 18,379, 19,298 | 10,449, 5,976, 8,846 | 3,054, 5,112 |
| ss | 6,026, 3,923 | 18,434, 16,029 | 10,603, 6,934, 9,932 | 2,627, 4,549 |
| ff | 6,021, 4,028 | 18,423, 19,733 | 9,841, 5,536, 7,773 | 3,023, 4,850 |

The power columns sum the table files (73,295 runs and 67,264 CPU-s in all, about 19 CPU-hours,
70 % of it in the hidden groups) and the constraint columns the batch files. A functional batch's
states share their trials with the group's other whens, so about half of its trials came from the
run cache.

Every hidden arc of the three cells is measured from two histories or four: 211 arcs a corner, 108
of four (53 of SDFHx1's 120, 45 of DFFASRHQNx1's 62 and 10 of ICGx2's 29) and 103 of two. Every arc
has grid entries that all its histories meet, so the writing left none out. DFFASRHQNx1's CLK
falling with D low and both controls asserted carries 220 ps beside the kit's slews at ff (see
Against the kit and off the grid). The largest spreads
(`reports/asap7_hidden_histories.txt` gives each arc at its worst slew; sums of both supplies):

| corner | arcs of four histories, of two | largest spread | arc | at | least, greatest history | worst ratio of the written entries |
|---|---|---|---|---|---|---|
| tt | 108, 103 | 0.072 fJ | SDFHx1 SE falling with CLK high, D low, SI high and QN low | 80 ps | 0.168 fJ (functional restored), 0.240 fJ (conditioning restored) | 0.723 |
| ss | 108, 103 | 0.061 fJ | SDFHx1 SI falling with CLK high, D low, SE high and QN low | 5 ps | -0.011 fJ (functional restored), 0.050 fJ (conditioning restored) | 0.614 |
| ff | 108, 103 | 0.086 fJ | SDFHx1 SE falling with CLK high, D low, SI high and QN low | 320 ps | 0.321 fJ (functional restored), 0.406 fJ (conditioning restored) | 0.858 |

SDFHx1's CLK falling with D low, SE and SI high and QN low, the state that a scan shift of two 1
bits leaves, is written at ff and 5 ps as 0.833 fJ from 0.834 fJ (conditioning), 0.868 fJ
(functional), 0.797 fJ (conditioning restored) and 0.832 fJ (functional restored), 0.711 of the
bound from the furthest. Over its seven slews its ratios are 0.697 to 0.723 at ff, 0.576 to 0.590 at
tt and 0.461 to 0.481 at ss. `FunctionalHistory.ScanRestoreAtFf` plays that scan shift back with
20 ps edges of the kit's waveform against the written tables: 0.728 of the bound at 5 ps and 0.686
at 240 ps, for the sum of both supplies.

The functional history raises few constraint entries, and none of SDFHx1 or ICGx2 by more than
0.41 ps. On DFFASRHQNx1 it raises the low CLK pulse that stores the 0 with D low at the four
smallest slews, by up to 1.79 ps at tt, 3.15 ps at ss (41.91 to 45.05 ps at 5 ps) and 1.15 ps at ff.
It raises every entry of the non-sequential checks with CLK high, by up to 1.66 ps (tt), 1.86 ps
(ss) and 1.11 ps (ff), those with CLK low by up to 0.51 ps, and a few of SETN's removal entries
at ss and ff by up to 0.49 ps. The gate at two points a table (run at commit c4d2ae7, on the same
constraint tables) misses none, and its worst margins
equal those of the first writing within 0.003 ps: 0.998, 0.558 and 1.388 ps for SDFHx1, 0.881,
1.405 and 1.299 ps for DFFASRHQNx1 and 1.729, 0.250 and 1.452 ps for ICGx2 at tt, ss and ff. It
tried a functional state at 6 to 27 points of each cell and corner.
`FunctionalHistory.AsyncLowClockPulseAtSs` runs the low pulse at ss and 11.9 ps from the functional history, which passes at the written
45.27 ps moved toward passing by 2.26 ps and fails moved toward failure.

The power floors put no hidden table of the three cells past the option bound. Two of SDFHx1's
arcs have no floor, because a point stopped under half the step (`option:` rows): SI falling with
CLK low, D high, SE low and QN high at tt (5 ps, from the conditioning), and D rising with CLK high,
SE low, SI high and QN low at ff (10 ps, from the restored conditioning). The floors of the
functional batches put three more constraint tables past 3 % (`option:` rows): SDFHx1's
SI setup rise with D and SE high at ff (4.36 %) and DFFASRHQNx1's non-sequential checks with CLK high
at ff, which move by 0.041 ps on 0.064 ps. Seven rows of SDFHx1 now quote their functional table,
which moves further than the conditioned one.

## Against the kit and off the grid

`crossrun kit-median` on the library written from every history of a state (the code of commit
bfb067f, and 3170579 at ff) compares the written power of the six cells with the kit's own tables. The median error is
3.3 % at tt, 3.6 % at ss and 3.6 % at ff over 3,101 points at tt and ss and 3,102 at ff
(`reports/kit_power_CORNER.txt`, bound 40 %). Every
written power table has a kit table with the same `when`, since DFFASRHQNx1's preset and clear power groups with CLK low carry D as the kit's do.
The report also lists the ten tables with the largest point error, each with the slew (and load) of
that point and the kit's value and ours there. At every corner the five worst are D or SI
`fall_power` tables of SDFHx1 with CLK high, where the kit's figure lies within 0.03 fJ of zero and
has the other sign from ours in 13 of the 15, while ours reaches 0.16 fJ.

Off-grid playback at two seeded points a condition, every hidden point from each history that it
is measured from and held to the bound per supply and for the sum (`make own-checks POINTS=2
REPORTS=reports` for the three cells, with the code of commit bfb067f and, for DFFASRHQNx1 at ff,
`crossrun playback` with the code of commit 3170579), gives a worst ratio to the
bound of 5 % or 0.05 fJ of 0.728 at tt, 0.615 at ss and 0.875 at ff (`reports/playback_CORNER_CELL.txt`,
2,092 points of SDFHx1, 1,340 of DFFASRHQNx1 and 480 of ICGx2 at each corner). The worst point at
each corner is SDFHx1's SE falling with CLK high, D low, SI high and QN low; at ff, at 24.6 ps, the
functional histories read 0.225 fJ against a written 0.269 fJ. No table missed. DFFASRHQNx1's CLK
falling with D low and both controls asserted at ff has a slew of 220 ps beside the kit's
(`cells/added_slews.tsv`), because under the reference's 4 ps step every history lies above the
line between its 160 and 320 ps values: `FunctionalHistory.AsyncClockFallAtFf` reads the functional
history at 0.959, 1.032 and 1.114 fJ at 160, 217 and 320 ps, 0.018 fJ above that line at 217 ps.
The playback's point there, 216.99 ps, reads 1.032 fJ against a written 0.996 fJ (0.699 of the
bound), and the test holds every history within 0.758 at 160, 200, 217 and 320 ps. The reports of DFFHQNx1 and DFFLQNx1 were written by `make reports`
at commit d1a2e3e and that of DHLx1 at commit f801e3b. The worst ratios of those three cells are
0.137 at tt, 0.039 at ss and 0.284 at ff.

## The clock-gated register

`make register` at commit 9f0c889 mapped `rtl/reg8_cg.v` at every corner into the same 41 cells:
one ICGx2, one SDFHx1, three DFFHQNx1, four DFFASRHQNx1, eight DFFLQNx1, eight DHLx1, eight
XOR2x1 and eight INVx1 (`reports/asap7_register.txt`). `abc` folded the inverters behind the first
stage's QN into the XOR gates, and the eight INVx1 are those behind the falling-edge stage. Each
netlist was proven equal to the RTL at induction length 1 in about 1.1 s. The four failing
netlists each failed with a counterexample from the all-zero start: ENA tied high at step 1, the
bypass and the lost inverter at step 2, and the swapped edge at step 3.

With 0.2 data transitions a cycle and the enable on half of the time, `report_power` on the library
written from every history of a state (above; `make register` with the code of commits bfb067f
and 4fdaef2) gives, in uW at 1 GHz (`reports/asap7_register_power.txt`):

| corner | group | internal, ours | internal, kit | total, ours | total, kit |
|---|---|---|---|---|---|
| tt | clock gate | 1.203 | 1.034 | 4.096 | 3.964 |
| tt | flops and latches | 19.27 | 19.33 | 22.08 | 22.14 |
| tt | combinational | 1.739 | 1.742 | 2.549 | 2.618 |
| tt | design | 22.21 | 22.10 | 28.72 | 28.72 |
| ss | clock gate | 0.939 | 0.812 | 3.146 | 3.062 |
| ss | design | 17.52 | 17.54 | 22.58 | 22.72 |
| ff | clock gate | 1.605 | 1.396 | 5.416 | 5.262 |
| ff | design | 29.20 | 29.11 | 37.74 | 37.78 |

Per flop and latch, ours and the kit's internal power agree within 1.6 % at every corner. ICGx2's is
15 to 17 % above the kit's, because the kit writes the enabled gate's CLK to GCLK `rise_power` as a
scalar 0 (see the clock gate above). The combinational cells come from the kit in both runs, and
their totals differ only through the pin capacitances of our cells. The whole design agrees within
0.6 %, so a user who takes the kit's sequential library loses about a seventh of the clock gate's
internal power and little else in this register.

`RegisterPower.OneFlopAgreesWithTableSum` holds OpenSTA's internal power of one DFFHQNx1 at tt (52
ps rising and 230 ps falling inputs, 3.1 fF, D at 0.3 transitions a cycle and a duty of 0.3) to the
sum of our tables at the same slews, load and activities: 1.49665902 against 1.49665887 uW, with a
bound of 1e-4. The same sum without the VSS groups misses by 49.5 %, with rise and fall swapped by
1.48 % and doubled by 100 %. With an ideal clock OpenSTA read the clock pin's power at 0 ps and gave
1.5052 uW against 1.4454 uW from the tables at 52 ps, which is why the register's clock is
propagated.

## CI

`.ci/run` on a fresh clone of commit b240afe (SDFHx1, DFFASRHQNx1 and ICGx2 from every history of
their states), pinned to cores 0 and 1 of the 8-core machine with an empty HOME, run cache and
compiler cache, took 2,523 s, 42.1 minutes: build 154 s, unit tests 125 s (557 tests), fixed
sample 47 s, floors and deltas 597 s, merge and pending check 4 s, own checks 1,172 s and
`signoff` 421 s, of which its 13 faults took 218 s. It ended in SIGNOFF PASS. The other six cores
ran the playback reports of the three cells for its first 10 minutes and a second rehearsal on two
of them from its 19th minute, so the machine was not quiet. That second rehearsal, of commit 4fdaef2
(DFFASRHQNx1's table left out at ff) on cores 2 and 3, took 2,568 s (build 159, unit tests 128,
fixed sample 47, floors and deltas 603, merge and pending check 5, own checks 1,176 and `signoff`
446 s, its faults 232 s) and ended in SIGNOFF PASS. The playback of the three cells now runs
each hidden point from two or four histories: 453 to 461 runs for SDFHx1, 313 to 323 for
DFFASRHQNx1 and 121 to 127 for ICGx2 a corner at one point a condition, against 172 to 239 and 65 to
71 before, and its worst ratio is 0.875 (SDFHx1, ff). That puts the own checks 281 s above the run
of 8d85c7c and the whole run past the 40-minute aim; the sample's constraint sub-grid now shares
one make with the power floors, and floors and deltas took 597 s against 652 s.

`.ci/run` on a fresh clone of commit 8d85c7c (SDFHx1, DFFASRHQNx1 and ICGx2 from both histories),
pinned to cores 0 and 1 of the 8-core machine with an empty HOME, run cache and compiler cache and
nothing else running, took 2,353 s, 39.2 minutes: build 152 s, unit tests 132 s (552 tests), fixed
sample 65 s, floors and deltas 652 s, merge and pending check 5 s, own checks 891 s and `signoff`
453 s, of which its 12 faults took 234 s. It ended in SIGNOFF PASS. The playback of the three cells
now runs each hidden point from both histories, 172 to 239 runs for SDFHx1 and DFFASRHQNx1 and 65
to 71 for ICGx2 a corner, and its worst ratio at one point a condition is 0.849 (SDFHx1, ff). That
leaves less than a minute of the 40 that the budget allows on this machine.

`.ci/run` on a fresh clone of commit e46690a (pulse widths in every state, DFFASRHQNx1's
constraints, the build without debug information) and, at the same time, on a fresh clone of
commit 7812800, each pinned to two cores of the 8-core machine with an empty HOME, run cache and
compiler cache and nothing else running:

| stage | 7812800 (s) | e46690a (s) |
|---|---|---|
| build | 234 | 178 |
| unit tests | 110 (480 tests) | 134 (514 tests) |
| fixed sample | 59 | 66 |
| floors and deltas | 747 | 732 |
| merge and pending check | 7 | 7 |
| own checks | 822 | 1,013 |
| `signoff` (of which faults) | 652 (424, 9 faults) | 513 (265, 11 faults) |
| total | 2,634 | 2,648 |

Both ended in SIGNOFF PASS. The two runs shared the machine, which made both slower than the 34
minutes that 7812800 took in the last rehearsal of issue 18. The own checks of e46690a include
DFFASRHQNx1's gate at one point a table (108 points, 708 runs, 550 CPU-s), and its fault builds take
their test objects from the compiler cache.

`.ci/run` on a fresh clone of commit 042272b (the clock gate), pinned to two cores with an empty
HOME, an empty run cache and an empty compiler cache, took 28.7 minutes: build 188 s, unit tests 78
s (472 tests), the fixed sample 50 s, floors and deltas 654 s, merge and the pending check 4 s, the
own checks 397 s and `signoff` 352 s, of which its eight faults took 210 s. The own checks there
play ICGx2 back at 64 points a corner (50 to 56 runs) and run its constraint gate at 19 points a
corner (129 to 143 runs, 44 to 50 CPU-s). `signoff` ends in SIGNOFF PASS: every check of the six
cells passes at every corner, so no `asap7:` row stands in `signoff/pending`. The project's own rows
still stand, so no release is cut. The other six cores of the machine ran constraint batches during
that rehearsal. Floors and deltas ran the same 686 constraint runs as before in 654 s against 926 s,
for a reason we have not traced.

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
minutes, and on commit 6374163, before the compiler cache, 37 minutes, of which `signoff` took 1,188
s and its five faults 1,058 s. Each fault builds a fresh CMake tree in a copy of the project under
`/var/tmp`, once without its patch and once with it. CMake now puts ccache in front of the compiler
wherever the machine has it, `.ci/run` gives it an empty folder with `CCACHE_BASEDIR=/` and
`CCACHE_NOHASHDIR=1`, and only `src/characterise/config.cpp` and the tests are compiled with the
tree's folder. A copy's objects then match the main build's, and only the patched file, the folder's
file and the test miss. Two copies of the tree in different folders gave 29 of 31 objects from the
cache and built `test_cell` in 44 s against 5 minutes. At that commit the 20 minutes left of the
hour were kept for the clock gate and the register, and the clock gate's enable arcs were to get
their own sub-grid budget in runs before they landed.
