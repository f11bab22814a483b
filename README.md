# irna

irna, the input-receiver noise analyser, characterises how much noise the inputs of
sky130_fd_sc_hd cells tolerate. For each input pin it finds, by ngspice simulation of the
transistor netlist, the least glitch height H that makes the cell's output cross the pin's
DC threshold, over glitch width W and output load C. The results are written as Liberty
noise immunity tables, together with the NLDM delay and slew tables that let the same file
load in OpenSTA and Yosys. The user is an EDA developer who checks a glitch-analysis engine
against these numbers, so every number comes from one of irna's own ngspice runs and is
proved against a second simulation.

## 1. Use

Two commands do all the work on a fresh machine. Both create the Python environment in
`.venv` first.

| command | what it does |
|---|---|
| `make lib` | characterises the library of `signoff/irna.toml` at tt with the receiver models of its stage pins (`build/lib/tt/receivers/`), signs it off whole with `signoff run` and writes `build/report.md`: per cell the kit median error, the worst arc, playback's worst ratio, the worst path through it, and the points and transients spent; the states that the screen kept; each job's time; and `build/stage-reference.md` with the stage cases, their predictions and the sweep findings |
| `make test` | runs the unit tests, characterises the CI sample of `signoff/irna-ci.toml` afresh, checks its table properties, signs it off and prints the open items and each fault build's time |

CI runs `.ci/run`, which checks the machine's tools and calls `make test`.

`make left-out` is a study and not part of CI. It characterises the cells that
`signoff/pending` leaves out, each in a folder of its own under `build/left-out` (a cell on
an extraction also on the kit's netlist), has signoff judge them, and writes
`reports/left-out.md` with the kit median error per table. Its exit status says whether it
could run, not whether the cells pass.

### 1.1 Jobs on several machines

The jobs of a run (section 3) can be spread over several machines and assembled on one.
Each machine runs its share with `irna job`, which keeps the job's ngspice sessions in
`build/cache` and writes no cell results. A following `irna characterise` on one machine finds
every session in the cache, then writes the cell results under `build/results` and the Liberty.
`make lib` assembles the same way and goes on to sign the library off. `irna write` needs
those results and stops with an error that names the command until `irna characterise` has
run.

The folder `build/cache` must be shared by all machines at the same path. A session is cached
under the text of its deck without its include paths, the content of every file it includes
and the ngspice version, so the kit's models, the netlists and the ngspice build must be the
same on every machine, wherever they lie. A machine that differs finds no entry and runs its
sessions afresh, and `irna characterise` then runs them once more. Every worker runs in a folder of its
own under `build/runs`, named by host and process, so the whole `build` folder may be shared
too. A session that fails is never cached, so `irna characterise` runs it again and reports the
failure as a run on one machine would.

`irna jobs CONFIG --ids` prints the job names alone, longest first, one a line. It probes every
cell first, and the probe sessions are cached like any other. With GNU parallel, the commands
below are run from the checkout on one machine (`:` in the list of hosts is that machine, and
`-j` gives the jobs that each host runs at once).

```sh
.venv/bin/irna jobs signoff/irna.toml --ids > build/jobs.txt
parallel -j 8 -S :,node1,node2 --joblog build/jobs.log \
    "cd $PWD && OMP_NUM_THREADS=1 .venv/bin/irna job signoff/irna.toml {}" :::: build/jobs.txt
.venv/bin/irna characterise signoff/irna.toml
```

In a Slurm array each task runs the job on line `$SLURM_ARRAY_TASK_ID` of the same list. The
script is saved as `irna-job.sbatch`.

```sh
#!/bin/bash
#SBATCH --job-name=irna-job
#SBATCH --cpus-per-task=1
export OMP_NUM_THREADS=1
job=$(sed -n "${SLURM_ARRAY_TASK_ID}p" build/jobs.txt)
exec .venv/bin/irna job signoff/irna.toml "$job"
```

It is submitted from the checkout, which Slurm keeps as each task's working folder, and the
assembly waits for the whole array. The dependency is `afterany` so that a failed task is
still reported by the assembly.

```sh
.venv/bin/irna jobs signoff/irna.toml --ids > build/jobs.txt
array=$(sbatch --parsable --array=1-$(wc -l < build/jobs.txt) irna-job.sbatch)
sbatch --dependency=afterany:$array --cpus-per-task=8 \
    --wrap ".venv/bin/irna characterise signoff/irna.toml --jobs 8"
```

For a corner other than tt, every irna command above takes the same `--corner`.

## 2. Tools

The project needs the machine tools below. `signoff` is the project's sign-off: only a run
whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands on the list of open items, `signoff/pending`.

| tool | used for |
|---|---|
| ngspice 45 | every simulation, in batch mode |
| OpenSTA (`sta`) | reading the Liberty and the receiver models, timing whole paths |
| OpenROAD | reading the Liberty with the receiver models |
| Yosys | reading the Liberty and the receiver models, mapping `tests/cases/small.v` with the Liberty (`yosys/map.ys`) |
| Magic | the extracted netlists, through `signoff extract` |
| signoff | sign-off of the library: Liberty reading, arcs, kit reference, benches, faults |

Python 3.11 packages are installed from PyPI by `make setup`: numpy, scipy, matplotlib,
liberty-parser, jinja2 and pytest, each under the name the requirements give it.

## 3. Method

A cell passes through the steps below. Each step that simulates renders one SPICE deck
template from `irna/decks/` and runs it in one ngspice session, with loops, `alter` and the
bisection inside the control script. Every deck of irna, the benches' own included, is
rendered by the one Jinja environment of `irna/templates.py` and run by the one runner of
`irna/spice.py`, which rejects a run that exits non-zero, prints an abort word or leaves an
output missing or empty. The characteriser's runs and the stage bench's runs are cached in
`build/cache` under a key of the deck's text, the content of every file it includes in turn
and the ngspice version. Include paths are left out of the key, so a copy of the project at
another root (a signoff fault) finds the entries of the clean run. An entry holds every file
its session wrote, and a hit puts them back in the run folder. The other benches' runs are
not cached.

| step | result | module |
|---|---|---|
| netlist | the kit's subckt, or the Magic extraction that `signoff extract` writes | `netlist.py` |
| probe | truth table, function, senses, sensitising states, VIL and VIH, delay at the load ends | `probe.py`, `cell.py`, `dc.py` |
| immunity | H(W, C) for each pin and noise kind, refined between grid points | `immunity.py` |
| NLDM | delay, slew and pin capacitance, the slowest sensitising state of each timing group | `nldm.py` |
| receiver model | segment current and capacitance tables of each pin and state with stage cases | `receiver/` |
| Liberty | `build/lib/tt/irna_sky130_fd_sc_hd__tt.lib` and its receiver models | `liberty/` |

A side state is named by its inputs and levels in sorted pin order (`B0C1`), and the state
of a one-input cell is `none`. Pending rows, receiver model keys, bench tables, reports and
the stage case file all use this name, and a row of the stage case table reads back as a case.

The DC threshold of a pin is the pair of unity-gain points of its transfer curve. A glitch
fails when the receiver's output peak crosses that threshold as the next stage would see
it: a high output must stay above VIH and a low output below VIL. H is found by bisection
with the geometric mean to 1 mV, and the upper end of the last bracket is written. A point
where a glitch of full supply height passes is a rail entry, written as vdd.

The glitch is a symmetric trapezoid whose edges take 20 ps from 0% to 100% of H (`EDGE` in
`immunity.py`), with its width W taken at 50% of H, so its top lasts W - 20 ps. Where W is at
most 20 ps it is a triangle of base 2W.

A point's search starts from a guess where its neighbours give one. The grid's points run
widest first down each load column, and the guess is the middle of the wider neighbour's
last bracket, moved by the step between the same two widths in the column before, or failing
that by the step to the next wider point in the same column. Two transients at half a
resolution either side of the guess settle the point where they pass and fail. Where either
end of that bracket fails the other way, the search widens from there in steps of 1 mV,
doubling each time, and bisects the last step. A state that fails its check against the lead
(below) lies far below it as a rule (123 mV at the median on xnor2_1 pin B), so it is searched
from a bracket of 20 mV either side of a point 20 mV under the check.

Near the inertial delay H rises almost vertically with falling W, so the edge of the rail
region is where a table is hardest to interpolate. Each noise table therefore has its own
axes. Runs at full height first locate the rail edge W*(C) on every column of the base grid
(W from 0.1 x t_d at the least load to 5 x t_d at the greatest, C from 0.5 fF to the load at
which the output slew reaches 1.5 ns, three points a decade). A band of widths in steps of
10% then follows the edge, with the loads at which the edge meets each width, so that the
edge runs through the corners of the band cells. Every cell whose corners spread wider than
the playback bound is probed at its centre, and a miss adds its W and C to the axes. A probe
only has to show whether the interpolated value lies within half the bound of H, so it runs
at the two ends of the window of heights for which it would (half the bound either side of
the interpolated value, on the floor's side or the 5% side of the bound). Where H lies
inside, the probe is settled in two transients and keeps only its window; elsewhere its
search goes on as above and it is a miss. A window is never taken as a table value, and a
windowed probe that the final table no longer decides is bisected before the last check.

A table with a probe still out of bound after two rounds is left out of the library alone.
The cell's other noise tables, its NLDM arcs, capacitances, function and input_voltage are
written and proved as usual, and a comment in the pin's timing group gives the reason. The
table must stand in `signoff/pending` under the key `left_out:noise:NAME/CELL/PIN/KIND`, NAME
being the configuration's name, with its worst probe's ratio, W and C and the run, and
`irna characterise` prints that row. A cell is left out whole only where its own arcs or its
kit median miss (nand4_1). A configuration may limit a cell's noise tables to some pins with
`noise_pins` under `[vars]` (`"CELL:PIN,PIN CELL:PIN"`), and every pin still gets its NLDM
arcs. To hold its budget, the CI sample characterises the noise tables of xnor2_1 on pin B
alone and those of nand2_1 on pin A alone.

Three low noise tables of the whole library are left out this way: buf_1 pin A, xnor2_1
pin A and mux2i_1 pin S, which the table form as built here cannot serve. In the state that
sets their least height each pin reaches Y only through an internal node (a_27_47#,
a_47_47# and a_283_205#), and past the rail edge W* that first stage switches fully at any
height above its foot, so H falls from vdd along a curve that the 10% band steps cannot
follow. On buf_1 pin A at 51.67 fF (`reports/wall.md`, run 20261220T165622Z-6c2e8b7), W* is
423.1 ps, H falls to 1.31 V at 1.05 W* and to 1.02 V at 1.185 W*, and only from there changes
by less than 5 mV per 0.5% of W. A 10% band cell that starts at W* reads 159 mV above the
direct value at its centre (2.41 of the bound), a 5% cell 74 mV (1.00), and 2% and 1% cells
stay within 0.21 at that load. Finer band steps were not tried on a whole table. These pins
stand in `signoff/pending` as unserved, and no other part of irna is proved on them yet.

A pin with several sensitising states (a221oi_1, mux2i_1, xnor2_1) is screened first: each
state is bisected at the 3 x 3 points of the base grid (each axis's ends and middle point),
and only the states within twice the playback bound of the least at some screen point are
characterised further. On every later point the lead, the state that was least at the
nearest point resolved so far, is bisected; each other kept state runs one transient 1 mV
(the resolution) below the lead's height, or at vdd where the lead is rail, and is bisected
only where it fails there. The table keeps the least height over the states, which is therefore
that of a bisection of every kept state, within the resolution. Playback takes the worst
over all states, screened out or not. In the whole-library run the screen kept every state
of a221oi_1, whose states lie closer than the cut (`reports/library.md`, section 2).

The search of a point may widen its bracket down to 1 mV in every noise kind, its sixth
upward widening goes to vdd and its sixth downward widening to 1 mV. Both came from runs of the new cells: clkinv_8 fails 5.5 mV below
its DC immunity height at 0.5 fF, and one state of mux2i_1 pin S turns rail between two
neighbouring widths at the greatest load.

Each input pin's rise_capacitance and fall_capacitance is the charge that the pin draws from
the start of its input edge until the cell's output crosses its delay threshold (50% of vdd),
divided by the voltage that the pin has moved by then. The edge starts where the input passes
Liberty NCX's opening capacitance threshold, 0.5% of vdd on a rising input
(capacitance_lower_threshold_pct_rise) and 99.5% on a falling one
(capacitance_upper_threshold_pct_fall). The input is an ideal ramp of 1.5 ns from 20% to 80%,
the slowest input transition of the delay tables, into the least load of the delay tables,
and a run whose output crosses after the ramp has reached its rail is an error. The value is
the mean over the pin's sensitising states. A receiver draws its Miller charge while its own
output moves; the window counts the part drawn before that output's threshold, which a slow
driving node delivers before the receiver has switched. The charge over a whole settled
swing is the same in both directions and cannot tell the edges apart. In the whole-library
run 20261221T225627Z-865b7d2 (`reports/library.md`, section 5) the written values lie from
26.5% below the kit's (xnor2_1 B fall) to 8.7% above them (a221oi_1 C1 rise, on its
extraction), and the split rise / fall - 1 exceeds the kit's on 17 of 18 pins with the same
sign on all. The kit does not publish how it measured, so these differences are reported and
never bound.

A non-unate pin (xnor2_1 A and B, mux2i_1 S) is written as one timing group for each sense,
as the kit writes it, each with the delay and slew of the slowest state of that sense. With
one group holding the slowest state of either sense, OpenSTA timed chains through xnor2_1 up
to 20.7% slower than ngspice (NLDM run 20261220T161717Z-4d1f732-dirty). The pin's noise tables stand in its first group.

A noise job covers one pin and one noise kind, and an NLDM job one pin. Jobs start longest
first, weighed by their base points and the cell's transistors, since a transient of clkinv_8
(20 transistors) takes about three times one of nand2_1 (4). Each job prints a
line for each finished part, and the grid of a noise job a line for each tenth of its points.
A transient that fails stops at its first time point past the threshold, because the time
points up to there are those of the whole run, and only such a run may end before its stop
time. The jobs of a run can be listed and run one
at a time:

| command | what it does |
|---|---|
| `irna characterise CONFIG --jobs N` | every job, longest first, on N workers, then the Liberty |
| `irna jobs CONFIG` | the jobs, longest first, with their base points and the transients estimated for the base grid alone (band and refinement come on top), and the points, transients and seconds that the last run in this build folder spent on each |
| `irna jobs CONFIG --ids` | the job names alone, longest first, one a line (section 1.1) |
| `irna job CONFIG CELL/PIN/immunity/KIND`, `CELL/PIN/nldm` or `CELL/PIN/receiver` | one job |
| `irna write CONFIG` | the Liberty again from the results that `irna characterise` stored |

### 3.1 Receiver model

For each pin and side state that has stage cases (`[vars] receiver_states` of the
configuration), the `receiver` job builds a model of the receiver from its transistor netlist
(`irna/receiver/`). The devices channel-connected to Y are partitioned at the internal
nodes into segments: the devices between the same two nodes that the pin gates, or that fixed
inputs gate. Y and every internal node of the group are states of the model, so a stack node
that rests cut off at one level and must be charged before Y moves is followed (design review
S10). Each segment has a current table over its variables (the pin voltage where the pin
gates it, and its free terminals) for each free terminal, from nested `dc` sweeps with every
terminal held by a source, and a capacitance table dq/dv for each free terminal and variable,
from `ac` at 1 MHz about each bias point (decks `receiver_current.sp.j2` and
`receiver_capacitance.sp.j2`). A segment that the pin gates between two internal nodes has
three-dimensional tables. Extracted capacitors on the group's nodes are kept as constants.
An arc whose group holds a device gated by an internal node is two-stage, and is not modelled
by this form; they wait for a chained form whose first-stage output is a state.

| table kind | measured step | node axes | stored points |
|---|---|---|---|
| current, one variable | 5 mV | | kept where linear interpolation between kept neighbours misses a measured point by more than 2 mV times the segment's conductance to its nodes, plus 1 nA; each axis is refined alone first against its share of that allowance |
| current, two variables | 10 mV | | the same |
| current, three variables | 20 mV | 20 mV | the same |
| capacitance, one or two variables | 25 mV | | kept where interpolation misses by more than 1% of the table's greatest value |
| capacitance, three variables | 50 mV | 100 mV | the same |

The pin and Y axes run from -0.2 V to vdd + 0.2 V. An internal node's axis covers its DC
values with the pin and Y held anywhere on their axes (deck `receiver_reach.sp.j2`), widened by
0.4 V. The prediction (`irna/receiver/prediction.py`) solves M dx/dt = J - B dvin/dt, where x holds the
node voltages, J the currents the segments deliver, M the capacitances among the nodes plus the
load on Y, and B the capacitances to the pin. It starts from the DC rest of the model at the
waveform's first value, integrates over the saved RIP waveform (monotone cubic between the
samples) with SciPy's Radau solver at rtol 1e-7 and atol 10 nV, in steps of at most two
samples where a 50-sample window of the input strays from its chord by 1 mV or more and of
50 samples elsewhere. An input outside a table's axes is an error of the case, never a
clipped value.

The models are written to a companion file in Liberty syntax,
`build/lib/tt/receivers/irna_sky130_fd_sc_hd__tt_receivers.lib`, as groups declared with
`define_group` and `define` at library level. They sit outside any cell group because OpenSTA
compares the cells of libraries read together. The folder is separate because signoff reads
every `.lib` file of the library's own folder as the library. None of the three tools warned
when the file lacked its `define_group` lines, so the declarations serve Liberty's own rules
and other readers, and the companion bench reads the files for warnings and errors alone.
A model that a stage case misses
is left out of the file and listed in `signoff/pending` as
`left_out:receiver:NAME/CELL/PIN/STATE`. A model that is two-stage or missing and not listed
fails the build.

## 4. Proof

The proofs below run on every CI build.

| proof | bound | where |
|---|---|---|
| playback of every written noise table at points the fit never used (the rail edge at every load and random points), own deck and code | max(5% of H, 15 mV), at least 6 points a written table | `irna/prove/playback.py`, signoff bench per cell |
| each noise table that a cell must have (every input pin, or the configured noise pins, in four kinds) is written or listed in `signoff/pending`, and none is both | none unlisted, none listed and written | `irna/prove/playback.py`, the same bench |
| delay and slew against ngspice, on and between grid points | max(5%, 2 ps) | `signoff run`, check arcs |
| median delay and slew error against the kit's tables | 25% plain, 10% extracted | `signoff run`, check reference |
| whole timed paths, OpenSTA against one ngspice transient of the chain, every input pin of every written cell placed in a chain, each stage of a pin with several sensitising states in the state that is slowest in one-stage ngspice runs, as the tables hold the slowest state; in the whole library also the paths of `signoff/paths.toml` at their own input transitions and loads (inv_1 driving four clkinv_8 inputs at 30 ps and 0.5 and 5 fF) | 10%; non-unate arcs timed: 3 in the whole library, 2 in CI | `irna/prove/paths.py`, signoff bench |
| rise and fall pin capacitance by a second method, the pin current copied into a 1 fF integrator over the same window, mean over sensitising states, edge by edge and in the split rise / fall - 1 | 10% a level; the split's sign and size within half of it | `irna/prove/capacitance.py`, signoff bench per cell |
| mapping of `tests/cases/small.v` with every written Liberty by ABC's area script, and in the whole library also by its default script as `abc -liberty` runs it, each Yosys run in its own empty TMPDIR, and each mapped netlist proved equal to the RTL with the cells' Liberty functions | maps and proves | `irna/prove/mapping.py`, signoff bench |
| irna's decks at irna's simulator options against the same decks at signoff's, one NLDM point and one noise point | a tenth of the bounds above | `tests/test_options.py`, `reports/options.md` |

The second method reads the same charge by another route. Its own deck loads the output with
its own 0.5 fF, copies the pin's current through a current-controlled current source into a
1 fF integrator and takes the integrator's voltage step between the window times, which it
finds on the pin and output voltages with its own threshold arithmetic, over the pin voltage
it reads at the close. Each integrator starts its operating point at 0 V, because its node
holds the pin's leakage times the 1 GOhm leak, and without that start buf_1 with A high
needed gmin stepping. The check judges the split as well as the levels, because the edges of
a pin may differ by less than the 10% level bound, where a swapped edge would pass a level
check (xnor2_1 B differs by 10.9% in the whole-library run 20261221T225627Z-865b7d2, so a
swap moves its rise by 9.8% and its fall by 11.0%). A planted swap on that pin must fail the
split row. In that run both methods agreed within 0.09% on every level and within 0.006 of
the split bound. The earlier second method, t_50 of a charge through a series resistor,
weighed only the first half of the swing and read falling edges 17% to 22% low, and it was
dropped.

`make test` also checks the documents' claims on every noise table of the library it has
just built (`irna/prove/properties.py`) and prints each violation as a finding, which does
not fail CI. The claims and their limits are listed below.

| claim | limit |
|---|---|
| H rises as W shrinks: at each load, H at the narrowest non-rail W against H at the widest | at least 50 mV higher |
| no step toward narrower W falls | by more than 2 mV |
| H rises with load: no step toward larger C falls | by more than 2 mV |
| at loads where W_max >= 5 x t_d(C), the widest entry against the DC immunity height | within 15 mV |
| below_low and above_high tables at every W >= t_d(C) | rail |

The findings of the CI sample are kept in `reports/findings.md`, with the run that made them.

A coupled stage (Release 2) is run for every single-stage cell by its stage bench
(`irna/stage/bench.py`, decks `stage.sp.j2`, `stage_replay.sp.j2` and `stage_hold.sp.j2`).
A victim inverter of the kit (drive 1, 2, 4, 6 or 8, input at a rail) holds a wire of 10
segments, coupled segment by segment to an aggressor wire that the kit's inv_4 switches
against the victim's level. The cell on the netlist signoff supplies receives the glitch at
the victim's far end with its other pins tied to a sensitising state and a load on Y. One
ngspice session runs every case of a cell and noise kind (low: victim low, aggressor
rising; high: victim high, aggressor falling), switching the driver, the pin and the
element values with `alter`, with steps of at most 1 ps at reltol 1e-4, tighter than irna's
own line, at which the replay gap stayed at 0.2 to 0.7 mV whatever the step (irna design
review, R9.1). Each case gives RIP, its 50% width and the share of the width
before the peak, ROP_direct (the peak of Y from rest in the direction the kind drives it)
and the verdict against the pin's written VIL or VIH. The checks are listed below.

| check | bound | figure |
|---|---|---|
| reference cases of each kind, fixed in `tests/cases/stages.toml` | at least 20 | `cases` |
| cases of each kind with ROP_direct within 0.8 to 1.2 times the ROP at which the verdict flips | at least 2 | `near_flip` |
| RIP below 0.9, within 0.9 to 1.1 and above 1.1 times the DC threshold height, in each kind | none missing | `bands_missing` |
| loads from 0.5 fF to the cell's greatest, in each kind | reached | `loads_short` |
| pairs of equal RIP (5 mV) and 50% width (2%) whose rise shares differ by 0.2 or more, a fast aggressor with a weak victim against a slow aggressor with a strong one | at least 2 a kind | `pairs` |
| the receiver alone, replaying each saved RIP waveform (13 digits a value) from an ideal source | 1 mV to ROP_direct | `replay_worst_mv`, `replay_over` |
| one case's RIP against the closed form R Cc (vdd / T) (1 - exp(-T / tau)), R the victim driver's holding resistance plus half the wire's, T the aggressor's own edge | within a factor of 1.2, and outside it with Cc doubled or halved | `lumped_ratio*` |

Each stage bench also predicts ROP from the receiver model of the case's pin and state,
read from the companion file alone, over the case's saved RIP waveform (section 3.1), and a
receiver bench of each cell checks the model's tables against second simulations
(`irna/prove/receiver_check.py`).

| check | bound | figure |
|---|---|---|
| ROP_predicted against ROP_direct, every reference case whose model is written | 25 mV | `predict_worst_mv` |
| reference cases predicted, and cases whose prediction stopped (an input outside the model's axes, or a solver that failed) | all 47 of the cell; none stopped | `predict_cases`, `predict_failed` |
| models the cases need that are neither written nor listed, or written though listed | none | `models_unlisted`, `models_listed_written` |
| each current table at a stored grid point against a one-line `op` of the segment | 0.1% or 1 nA | `current_grid_ratio` |
| the same at one point off the stored grid (printed only, design review R10.5) | 0.1% or 1 nA | `current_ratio` |
| OpenSTA, OpenROAD and Yosys reading the Liberty and the receiver model file together (`irna/prove/companion.py`, `sta/receivers.tcl`) | no warning or error line | `complaints`, `tools_read` |
| each capacitance at up to three points against +-20 mV charge ramps of 10 ns each way, C = -(i_up - i_down) / (2 dv/dt) at the same voltage, away from a terminal's meeting with another or with a bulk rail and where conduction is at most 1000 times the capacitive current | 2% | `capacitance_worst_pct`, `capacitance_points` (at least 3 a kind) |

The cases are chosen by `python -m irna.stage.generate signoff/irna.toml --lib LIB
--cells ... --output tests/cases/stages.toml`, which searches each case's Cc for a target
RIP or ROP and matches each pair's fast-aggressor case to its slow-aggressor case by Newton
steps on Cc and the victim's ground cap. The bench also sweeps Cc, the aggressor's slew, the
victim's ground cap and its drive, five values each about a base case of each kind, and
prints each step against the article's stated direction by more than 1 mV as a finding,
which does not fail CI. `python -m irna.stage.report CONFIG --output
reports/stage-reference.md --findings reports/findings.md` writes the reference set and the
findings from a signoff run.

The faults that the specification names are planted by patches in `tests/faults/`, each a
`[[fault]]` entry that `signoff run` applies to a copy of the project. In Release 2 the stage
comparison judged on RIP, the prediction driving a thousandth of the case's load (the factor
of a load written in pF and read as fF), and the receiver model of nor3_2 B characterised with
a doubled pull-down length each fail `stage_CELL_predict`. The swapped noise tables and the
90% width reach no Release 2 part, because the stage benches read no noise table. They are
caught by their Release 1 entries, and each stands in `signoff/pending` as a Release 2 row
until the table verdict of Release 2 step 5 reads the noise tables. `make test`
prints the last line of each fault build's log, which gives the build's time.

## 5. Files

| path | contents |
|---|---|
| `irna/` | the Python package: the flow's steps, `spice.py` (the one ngspice runner and its cache), `templates.py` (the one Jinja environment), `pending.py` (the one reader of `signoff/pending`), `cell.py` (state names) |
| `irna/decks/` | the characteriser's SPICE deck templates |
| `irna/liberty/` | header reader, writer, reader, function strings and the receiver model file |
| `irna/receiver/` | receiver model: topology, segment tables and the prediction |
| `irna/stage/` | Release 2 stage analysis: case file, case generator, stage runs, waveform figures, outcomes, replay, sweeps and report, with its deck templates in `decks/` |
| `irna/prove/` | the proofs that run as signoff benches, what they share (`bench.py`), fault moves, and their deck templates in `decks/` |
| `irna/studies/` | studies beside the flow: the wall (`wall.py`) and the left-out cells (`left_out.py`) |
| `sta/` | OpenSTA Tcl |
| `yosys/` | the Yosys mapping script |
| `signoff/` | signoff configurations, the list of open items and `paths.toml`, the fixed paths of the paths bench |
| `tests/` | pytest tests, with `cases/` (inputs written here), `fixtures/` and `faults/` |
| `libs/` | a generated Liberty sample of the whole library at tt (inv_1, buf_1 with a table left out, and xnor2_1 with a timing group per sense) and its receiver models (inv_1's; buf_1 and xnor2_1 are two-stage), both from the runs their headers name |
| `reports/` | short reports, each naming its run |
| `doc/` | the design review table |
