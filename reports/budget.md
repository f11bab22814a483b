# Budget measurements

The rows below compare the budget of the plan's section 11 with two runs of the CI sample on
this machine, each on 2 cores (`taskset -c 0,1`) of a clean clone while other cores ran other
work. Before is commit 90b6fb6: `irna characterise signoff/irna-ci.toml --jobs 2` (library run
20261220T030022Z-90b6fb6) and then `signoff run signoff/irna-ci.toml`; its set-up (58 s) and
unit tests (15 s) were timed apart. After is `.ci/run` with an empty HOME on commit b2049f4
(library run 20261220T035541Z-b2049f4), whose job figures are in `reports/ci-sample.md`.

## 1. Rows

The measured figures are given against the plan's estimates in the table below.

| work | plan | before (90b6fb6) | after (b2049f4) |
|---|---|---|---|
| CI sample characterisation, nor3_2 | about 27 core-minutes for 11 pin-state pairs | 1352 s wall, 2405 core-seconds in 6 jobs | 945 s wall, 1804 core-seconds in 15 jobs |
| immunity, one pin and state | about 145 s | 632 s to 755 s | 460 s to 536 s over its four jobs |
| transients of the noise jobs | not estimated | 59,378 in 2098 core-seconds | 59,378 in 1504 core-seconds |
| transient, average | 80 ms | 35 ms | 25 ms |
| unit tests | not estimated | 15 s | 28 s |
| CI playback and paths | about 4 core-minutes | 137 s, signoff check spec | 123 s |
| CI faults, 5 entries | about 6 core-minutes | 822 s, signoff check faults | 440 s |
| whole signoff run | not estimated | 961 s | 566 s |
| whole CI | within 60 minutes on 2 cores | about 2390 s, the sum of its parts | 1602 s |
| whole library at tt | goal 10 minutes on 8 cores | not run | not run: 6 of its 8 cells are not built or left out |

The fault builds inside signoff's fault check took the times below, read from the file times
in build/signoff/irna-ci/faults.

| fault | build before | check before | build after | check after |
|---|---|---|---|---|
| nor3_2_width_at_90_percent | 562 s | 128 s | 325 s | 115 s |
| nor3_2_rip_criterion | 38 s | 128 s | 23 s | 108 s |
| nor3_2_high_low_swapped | 7 s | 123 s | 4 s | 98 s |
| nor3_2_load_pf_as_ff | 7 s | 5 s | 4 s | 5 s |
| nor3_2_pull_down_long | 280 s | 3 s | 106 s | 3 s |

## 2. Notes

The written library is the same. The libraries of the two runs differ only in their run
line, and a third run of the same changes (20261220T033111Z-90b6fb6-dirty) gave stored results
equal to the before run's in every value and with the same points and transients per pin.

The time was cut in four places, none of which changes a table, grid, bound or fault.

- A transient that fails stops at its first time point past the threshold, a microvolt
  beyond it. The time points up to there are those of the whole run, so the verdict is the
  same. This took 28% off the core time of the noise jobs.
- A noise job covers one pin and one kind, so two workers share a pin evenly. The beyond-rail
  kinds take under 10 s each.
- signoff planted the faults in the order of the configuration, as many at once as it had
  cores, so the longest build now comes first.
- The pull-down fault lengthens a device whose gate is B, so its build remakes B's NLDM
  tables only.

Probes already start from the interpolated table, with a bracket of 20 mV each side, and take
8.1 transients a probe on pin A. A narrower bracket would move the probe values, which become
table entries where a probe misses, so it was not adopted.

This machine ran nor3_2/A/immunity in 711 s where the machine of the first landing took
356 s, so the before figures were measured again here rather than taken from that landing.

## 3. CI sample of three cells

inv_1 and nand2_1 joined nor3_2 in the CI sample, with playback, capacitance and mapping
benches and a sixth fault (buf_1 joined too, and stands in `signoff/pending`, so CI does not
characterise it). `.ci/run` on a clean clone of commit 71618aa, with an empty HOME on 2 cores
(`taskset -c 0,1`), exited 0 in 1984 s with library run 20261220T063302Z-71618aa. The parts
were read from the file times of the run and the check times of signoff's report.json, and
are compared below with the nor3_2 sample of commit b2049f4.

| work | b2049f4, nor3_2 | 71618aa, nor3_2, inv_1, nand2_1 |
|---|---|---|
| set-up | not timed apart | 46 s |
| unit tests | 28 s | 24 s |
| characterisation | 945 s, 15 jobs | 1343 s, 30 jobs, 2667 core-seconds |
| transients of the jobs | 59,378 of the noise jobs | 156,857 |
| properties | not built | 1 s |
| signoff before faults | 123 s | 144 s |
| signoff faults | 443 s | 422 s |
| whole CI | 1602 s | 1984 s |

The fault builds took the times below, from each fault's patch log to its build log.

| fault | build |
|---|---|
| nor3_2_width_at_90_percent | 313 s |
| nor3_2_pull_down_long | 102 s |
| inv_1_rip_criterion | 12 s |
| nor3_2_high_low_swapped | 4 s |
| inv_1_load_pf_as_ff | 4 s |
| inv_1_capacitance_three_quarters | 4 s |

The RIP fault builds inv_1 in 12 s where it built nor3_2 in 23 s, and the load fault is now
caught by the capacitance bench of inv_1 in place of the arcs check.

## 4. Whole library

`make lib` builds the library of `signoff/irna.toml` at tt: nor3_2, nand2_1, a221oi_1 on its
extraction and clkinv_8 (nand4_1, buf_1, mux2i_1 and xnor2_1 stand in `signoff/pending`).
It ran on clean clones of commit a14b349. On 8 cores (`make lib JOBS=8`, library run
20261220T102103Z-a14b349) signoff's part ran on cores 4 to 7 from the time the 2-core runs
below started on cores 0 to 3. The 2-core run is `taskset -c 0,1 make lib` with an empty
HOME (library run 20261220T104523Z-a14b349). For its first 44 minutes the other six cores ran
the signoff part of the 8-core run and two CI runs; after that they were idle but for a CI
run of commit 76226d5 on cores 2 to 7 from 11:45 to 12:08 UTC. The rows are set against the plan's section 11.

| work | plan | 8 cores | 2 cores |
|---|---|---|---|
| characterisation | goal: 10 minutes wall on 8 cores | 1331 s, 55 jobs, 9898 core-seconds | 5133 s, 10,110 core-seconds |
| longest job | about 5 minutes (one a221oi_1 pin) | clkinv_8/A/immunity/high, 1003 s, 24,911 transients | the same job, 1096 s |
| transients | not estimated | 294,624 | 294,624; the written library equals the 8-core one but for its header |
| set-up, `signoff run signoff/irna.toml` and the run report (the rest of `make lib`) | not estimated | 683 s; signoff's spec check 622 s, most of it the a221oi_1 playback, the last bench to end | 717 s; spec check 649 s |
| whole `make lib` | not estimated | 2014 s | 5850 s |

Both runs ended `SIGNOFF OPEN irna (not signed off): 4 passed; open: liberty, spec; not
applicable: rebuilt, goals, faults`. Per cell, from the 8-core run's job log:

| cell | core-seconds | points | transients |
|---|---|---|---|
| a221oi_1 (extraction, 21 pin-state pairs) | 4696 | 47,422 | 122,237 |
| nor3_2 | 2086 | 12,066 | 61,851 |
| clkinv_8 | 2103 | 10,591 | 48,008 |
| nand2_1 | 1012 | 12,937 | 62,528 |

The goal of 10 minutes on 8 cores is not met. The two noise jobs of clkinv_8 alone took 861 s
and 1003 s: its transients took about 37 ms against 12 ms on nand2_1 (20 transistors against
4), and its rail-edge bands hold 4,333 and 5,433 points. The 9 states of a221oi_1
pin C1 cost 20,491 transients on its low job, 2.0 a state and point, where a bisection of
each state took 4.75 to 5.6 on mux2i_1 and xnor2_1 (review row R4.1). The NLDM job of C1
took 666 s, since each of its points is simulated in all 9 states.

The earlier run of commit 64a6427 (library run 20261220T090853Z-64a6427), which also
characterised mux2i_1 and xnor2_1 with the lead fixed per pin and ordered the jobs by base
points alone, took 1946 s on 8 cores and 14,450 core-seconds; its mux2i_1 and xnor2_1 jobs
took 5,166 of them.

## 5. CI sample after these changes

`.ci/run` on a clean clone of commit a14b349, with an empty HOME on 2 cores (`taskset -c 2,3`,
as the 2-core whole-library run held cores 0 and 1), ran at the same time as that run and a
4-core CI run of commit 5a3cd09 (exit 0 in 1662 s), so all 8 cores were busy. It exited 0 in 2496 s with library run 20261220T104602Z-a14b349
(`reports/ci-sample.md`); its cells are those of section 3.

| work | 71618aa (section 3) | a14b349 |
|---|---|---|
| unit tests | 24 s | 36 s |
| characterisation | 1343 s, 2667 core-seconds | 1733 s, 3434 core-seconds |
| transients of the jobs | 156,857 | 157,880 |
| signoff faults | 422 s | 513 s |
| whole CI | 1984 s | 2496 s |

The transients rose by 0.65%, from the search floor of 1 mV (review row R4.5); the single-state
cells of the CI sample take no screen and no checks. The core time per transient rose from
17 ms to 22 ms with every core of the machine busy, which this comparison does not separate
from the change.

## 6. CI sample with xnor2_1 and tables left out alone

The CI sample lost buf_1 and gained xnor2_1, whose noise tables are characterised on pin B
alone, and the width fault moved from nor3_2 to inv_1. Each `.ci/run` below ran on a clean
clone with an empty HOME on 2 cores (`taskset -c 0,1`) while the other six cores ran a
whole-library `make lib` or the noise runs of its new cells. Before is commit 4d1f732; after
is commit ec94409 (library run 20261220T174231Z-ec94409). Commit
498bb91 characterised nand2_1's noise tables on both pins; its run stopped at the properties
step (fixed in the next commit), so its signoff part ran afterwards as a separate command on
the same cores, and its total is the sum of its parts.

| work | 4d1f732 | 498bb91, nand2_1 A and B | ec94409, nand2_1 A |
|---|---|---|---|
| set-up, unit tests, open items | 72 s | 74 s | 70 s |
| characterisation | 1191 s, 2359 core-seconds | 1652 s, 3272 core-seconds | 1299 s, 2570 core-seconds |
| xnor2_1 (pin B noise, both pins' NLDM) | not in the sample | 902 core-seconds | 651 core-seconds |
| signoff, whole, with the properties step | 489 s | 355 s | 256 s |
| signoff faults | 389 s, width fault build 267 s on nor3_2 | 230 s, width fault build 190 s on inv_1 | 179 s, width fault build 146 s |
| whole CI | 1751 s | about 2080 s | 1625 s |

Release 1's part of CI is held to 34 minutes (2040 s) on 2 cores, which commit 498bb91 would
have missed, so nand2_1's pin B left the CI sample's noise tables; the whole library carries
them. The core time per transient is not separated from the load of the other cores in
these runs.

## 7. Whole library with buf_1, inv_1, mux2i_1 and xnor2_1

`make lib JOBS=6` on cores 2 to 7 (`taskset -c 2-7`) of a clean clone of commit ec94409, with
an empty HOME, built the library of `signoff/irna.toml` with eight cells (nand4_1 stands in
`signoff/pending`) in library run 20261220T174206Z-ec94409, while cores 0 and 1 ran the CI
run of section 6. It ended `SIGNOFF OPEN irna (not signed off): 4 passed; open: liberty;
not applicable: lock, rebuilt, goals, faults`; `reports/library.md` is its run report.

| work | value |
|---|---|
| characterisation | 1627 s on 6 workers, 9474 core-seconds, 516,597 transients |
| longest job | clkinv_8/A/immunity/high, 711 s, 24,911 transients |
| set-up, `signoff run` whole and the run report | 439 s; signoff's spec check 391 s |
| whole `make lib` | 2066 s |

Per cell, from the job log:

| cell | core-seconds | transients |
|---|---|---|
| a221oi_1 (extraction) | 3042 | 122,238 |
| mux2i_1 | 1703 | 96,309 |
| clkinv_8 | 1438 | 48,008 |
| xnor2_1 | 1367 | 65,353 |
| nor3_2 | 1068 | 61,851 |
| nand2_1 | 468 | 62,528 |
| inv_1 | 197 | 33,501 |
| buf_1 | 190 | 26,809 |

## 8. Coupled stage benches

The CI sample gained a stage bench for each of its single-stage cells (nor3_2, inv_1,
nand2_1), and the whole library one for each of nor3_2, a221oi_1, clkinv_8, nand2_1 and
inv_1. Each `.ci/run` below ran on a clean clone with an empty HOME on 2 cores
(`taskset -c 0,1`) while the other six cores were idle. Before is commit f388d52 (library run
20261220T190106Z-f388d52); after is commit 905fea9 (library run 20261220T214354Z-905fea9,
`reports/ci-sample.md`).

| work | f388d52 | 905fea9 |
|---|---|---|
| unit tests (576 and 613) | 23 s | 31 s |
| characterisation | 1227 s | 1266 s |
| the rest: set-up, open items, properties and `signoff run` whole | 350 s | 756 s |
| of which signoff's spec check | 116 s | 492 s |
| of which signoff's faults | 196 s | 217 s |
| whole CI | 1600 s | 2053 s |

Each stage bench of the CI sample runs 136 stage transients (47 reference cases, 40 sweep
runs, 2 lumped variants, in two sessions), 47 replay sessions and one `dc` session, on one
core: stage_nor3_2 took 268 s, stage_nand2_1 205 s and stage_inv_1 170 s, about 640
core-seconds in all. They raised the spec check by 376 s of wall time on 2 cores, so CI takes
34 minutes, of which Release 1's part is about 28. The stage decks run with steps of at most
1 ps at reltol 1e-4 (irna design review, R9.1). Steps of at most 2 ps at the same tolerance
cost about 0.6 of that on eight nor3_2 cases and left a worst replay gap of 0.12 mV against
0.065 mV; this was measured on the side and is not in use.

In the whole-library run (`make lib JOBS=6` on cores 2 to 7 of a clean clone of commit
086df46, library run 20261220T210016Z-086df46, whose stage benches ran at commit 210f4a5),
the five stage benches took 186 s (inv_1) to 343 s (clkinv_8) each within a spec check of
459 s, while cores 0 and 1 ran a CI run.


## 9. Receiver models and the prediction

The CI sample gained a receiver job for each of its six single-stage pins and states, a
prediction of every stage case in the three stage benches, a receiver bench of each of
those cells, the companion bench, and three Release 2 faults. The `.ci/run` below ran on a
clean clone of commit 56f6a4e with an empty HOME on 2 cores (`taskset -c 0,1`, library run
20261221T011711Z-56f6a4e) while the other cores ran the whole library and trials. Before is
the run of commit ff3a5ce (library run 20261220T230318Z-ff3a5ce). That run ended on the
failed fault that design review R10.6 describes, whose own stage bench stopped early, so a
fault run that completes takes a few minutes more.

| work | ff3a5ce | 56f6a4e |
|---|---|---|
| unit tests (617 and 837) | 28 s | 36 s |
| characterisation | 1332 s | 1480 s |
| of which the six receiver jobs, one core each | | 243 s |
| signoff's spec check | 458 s | 684 s |
| signoff's faults (7 and 10 entries) | 204 s | 872 s |
| whole CI | 2060 s | 3121 s |

Each stage bench now reads the 43 MB companion file (about 14 s) and predicts its 47 cases
(about 1 to 2 s of one core a case): stage_nor3_2 took 388 s, stage_nand2_1 319 s and
stage_inv_1 254 s of wall time within the spec check, against 268, 205 and 170 s before.
The receiver benches took 24 to 32 s and the companion bench 2 s. Each Release 2 fault runs
one stage bench again in its copy, and the nor3_2 fault also rebuilds B's model (87 s), so
the faults grew by 668 s. CI takes 52 minutes on 2 cores, within the 60. The receiver
jobs' times on four cores in the whole-library run are in `reports/receiver-model.md`,
section 3. In that run the main Liberty of CI was 0.34 MB and its companion file 43.3 MB.
The keep rule was then changed to refine each axis alone first (irna design review, R10.7),
which brought the companion file of the same CI models to 28.2 MB in a trial build and the
three stage benches of that build to 215 to 287 s of one core each, against 238 to 372 s.

## 10. Cheaper searches and cached stage runs

The search of a noise point, the probes and the stage bench's sessions were made cheaper
without a bound, grid or check being changed.

- A point's search starts with two transients half a resolution either side of a guess,
  and a pass and a fail there settle it. The guess extrapolates the bracket middles of the
  two wider points of its column with the curvature of the same three widths in the column
  before. Past that bracket the search widens from 1 mV, doubling each time.
- A probe only shows whether the interpolated value lies within half the bound of H, so it
  runs at the two ends of that window and is bisected only where H lies outside.
- A state that fails its check against the lead lay 123 mV below it at the median on
  xnor2_1 pin B, so it is searched from a 20 mV span below the check, or from a guess of
  its own failed wider points where its column has them.
- Stage, replay, sweep and hold sessions are cached under a key that leaves the include
  paths out, so a fault's copy finds the clean run's entries with every file they wrote.
- The companion file is read with its values lists taken out before the Liberty parser
  (28.5 s to 3.3 s on the CI file, with the same 97 tables).

Each lever was measured on single jobs, run as `irna job` runs them, on one core each while
other work ran on the machine, so their seconds are indicative and their transients exact.
Each column is the commit that added the lever.

| job | c7948a4 | 270a5c9: narrow bracket, probe windows | 1e5d117: guess from the column before, widening from 1 mV | d38294f: curvature, own guess of a failed state |
|---|---|---|---|---|
| inv_1 A low (CI) | 17,198 transients, 140 s | 12,250 | 9596, 90 s | 8275, 75 s |
| xnor2_1 B low (CI) | 19,671 transients, 437 s | 17,129, 381 s | 14,910, 355 s | 12,928, 277 s |
| clkinv_8 A high | 24,911 transients, 995 s (section 10.2) | 19,164, 677 s | 13,575, 515 s | 13,061, 585 s (section 10.2) |

In the xnor2_1 job the states that failed their checks took 11.0 transients a point at
c7948a4 and 16.9 with the narrow bracket and its 1 mV widening, which led to their own
search. A stopped transient (the `stop when` lines of the immunity deck, section 2) was
measured again on inv_1 A low at commit 1e5d117: 97.1 s with the stops and 100.7 s without
them, with equal tables.

### 10.1 CI rows

Each `.ci/run` below ran on a clean clone with an empty HOME on 2 cores (`taskset -c 0,1`).
The busy rows had `make lib JOBS=5` on cores 2 to 6 beside them. The c7948a4 run was meant
as the idle row, but single characterisation jobs of this section ran on up to four other
cores during it, so it is neither idle nor busy. Commit 1545144 holds the same method and
figures as c7948a4 (issue 22), and its CI run serves as the busy row before.

| work | c7948a4, partly loaded | 1545144, busy | a2d486d, busy | a2d486d, idle |
|---|---|---|---|---|
| library run | 20261221T092439Z-c7948a4 | 20261221T103109Z-1545144 | 20261221T114545Z-a2d486d | 20261221T131651Z-a2d486d |
| unit tests | 44 s (928) | 47 s (842) | 61 s (980) | 58 s (980) |
| characterisation | 1903 s | 2122 s, 4159 core-seconds, 163,553 transients | 1607 s, 3120 core-seconds, 95,007 transients | 1709 s, 3332 core-seconds, 95,007 transients |
| signoff's spec check | 822 s | 1043 s | 883 s | 980 s |
| signoff's faults | 1056 s | 1175 s | 734 s | 624 s |
| whole CI | 3887 s | 4441 s | 3356 s | 3447 s |

The busy CI took 56 minutes against the 55 of the target. The idle run after the change
spent 1709 s on its characterisation, more than the busy run's 1607 s, so the machine was not
faster with its other cores idle in that hour. Its set-up, unit tests, characterisation and
spec check alone came to more than 2800 s, and the whole run took 3447 s (57 minutes), so
the 35 minutes of the idle target are missed.
Of the characterisation's core time the noise jobs fell from 3118 to 2023 core-seconds,
while the NLDM jobs (685 and 732) and the receiver jobs (356 and 366) kept their method
and now take a third of it. In the faults check each of the three Release 2 faults ran its
stage bench with `0 sessions run, 50 from the cache`, and its remaining time is the
prediction of the 47 cases (about 90 s of one core a bench, measured on inv_1: 300 s with
no cache against 116 s with every session cached, with equal figures).

The five longest jobs of the CI sample are listed below, from the busy runs.

| before (1545144) | s | points | transients | after (a2d486d) | s | points | transients |
|---|---|---|---|---|---|---|---|
| xnor2_1 B low | 439 | 5184 | 19,671 | xnor2_1 B low | 367 | 5194 | 12,928 |
| nor3_2 C high | 329 | 2199 | 11,455 | xnor2_1 B high | 255 | 3466 | 8572 |
| nor3_2 A high | 329 | 1891 | 9672 | nor3_2 A high | 194 | 1889 | 5784 |
| xnor2_1 B high | 306 | 3464 | 12,641 | nor3_2 C high | 182 | 2195 | 6395 |
| nor3_2 C low | 297 | 1944 | 11,519 | xnor2_1 B nldm | 182 | 832 | 1748 |

### 10.2 Whole library

`make lib JOBS=5` ran on cores 2 to 6 of clean clones with an empty HOME, beside the busy CI
runs above: c7948a4 (library run 20261221T102935Z-c7948a4) and a2d486d (library run
20261221T114303Z-a2d486d). `irna characterise signoff/irna.toml --jobs 8` then ran alone on
all 8 cores at a2d486d (library run 20261221T124408Z-a2d486d).

| work | c7948a4, 5 loaded cores | a2d486d, 5 loaded cores | a2d486d, 8 idle cores | target |
|---|---|---|---|---|
| characterisation | 3231 s | 2491 s | 1785 s | 10 minutes on 8 cores |
| core-seconds | 15,708 | 12,041 | 13,441 | at most 4,300 |
| of which noise, NLDM and receiver jobs | 12,015, 3044, 649 | 8550, 2748, 743 | 9631, 2978, 832 | |
| transients | 516,592 | 331,954 | 331,954 | |

Both targets of the whole library are missed. On 8 idle cores it took 30 minutes, three
times the 10 of the target, and 13,441 core-seconds, three times the 4,300. Its core time
exceeds that of the 5-core run because all 8 cores of the machine ran at once. The two
builds at a2d486d wrote the same library apart from their command and run lines. The
longest job of the 8-core run (a221oi_1 C1 nldm, 675 s) alone also exceeds the 600 s of
the target. The five longest jobs of the 5-core runs are listed below.

| before (c7948a4, 5 cores) | s | points | transients | after (a2d486d, 5 cores) | s | points | transients |
|---|---|---|---|---|---|---|---|
| clkinv_8 A high | 995 | 5433 | 24,911 | clkinv_8 A high | 585 | 5429 | 13,061 |
| clkinv_8 A low | 841 | 4333 | 21,316 | a221oi_1 C1 nldm | 584 | 286 | 4968 |
| a221oi_1 C1 low | 590 | 10,062 | 20,491 | a221oi_1 C1 low | 560 | 10,053 | 17,035 |
| a221oi_1 C1 high | 531 | 10,701 | 17,926 | a221oi_1 C1 high | 533 | 10,674 | 14,876 |
| a221oi_1 C1 nldm | 521 | 286 | 4968 | clkinv_8 A low | 470 | 4333 | 10,544 |

The nine states of a221oi_1 pin C1 are each checked at every point in one transient, and
those checks make up most of its noise jobs, so they fell by only 15% to 17%.

### 10.3 What moved

Every noise table value that both builds hold was compared. In the CI sample 23,118 values
are shared, 31 of them differ by more than 1 mV and 10 by more than 2 mV, the largest by
5.3 mV (xnor2_1 B low, W 231.1 ps, C 34.14 fF, 1.454 V before and 1.449 V after). In the whole
library 64,475 values are shared, 95 differ by more than 1 mV and 34 by more than 2 mV, the
largest by 19.8 mV on xnor2_1 A low, a table that stands in `signoff/pending` for its wall.
Every value over 2 mV lies between 1.3 V and 1.76 V, near the rail edge. There single
transients at one point pass and fail out of order over several millivolts of height. On
nor3_2 pin B high at W 144.9 ps and C 8.59 fF, each a one-transient check in a session of its
own, heights of 1646.0 to 1648.5 mV pass, 1649.0 to 1650.5 mV fail, 1651.0 and 1651.5 mV
pass, 1652.0 to 1655.0 mV fail, 1655.5 mV passes and 1656.0 mV fails. The old search wrote
1649.3 mV there and the new one 1654.3 mV, and each ended on a 1 mV bracket whose ends
passed and failed. On xnor2_1 pin B low at W 165.6 ps and C 23.43 fF a check passes at
1532.46 mV with the output peak 0.0 mV from its threshold, between failing ones. The target
of 2 mV between the two methods is therefore missed at these points (0.07 of the playback
bound at the worst CI point) and holds at all others.

The stage benches wrote the same case tables (RIP, ROP, replay and prediction of every
case) in both whole-library builds, so no stage prediction moved, and the worst
prediction error stays 6.21 mV (nand2_1). Playback with seed 1 gave a worst ratio of 0.588
(buf_1) after, against 0.587 before. Playback with a new seed was not run.

### 10.4 Not done

The band of load lines along the rail edge was kept, and what each band line buys in the
playback ratio was not measured. Slicing a long job by load columns (U5) was not built. At
13,441 core-seconds the whole library takes 28 minutes on 8 cores however its jobs are
packed, so its core time has to fall first.
The prediction of a stage case (about 2 s of one core) and the checks of many-state pins are
the largest costs left.
