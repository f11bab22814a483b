# Budget measurements

The rows below compare the budget of the plan's section 11 with two runs. The CI run is
`.ci/run` on a clean clone under `taskset -c 0,1` (2 cores), library run
20261219T224559Z-c31607a; its job figures are in `reports/ci-sample.md`. The 8-core run is
`irna characterise signoff/irna-ci.toml --jobs 8` with nand4_1 still in the sample, run
20261219T221602Z-b249a6d-dirty, before nand4_1 was left out.

## 1. Rows

The measured figures are given against the plan's estimates in the table below.

| work | plan | measured |
|---|---|---|
| CI sample characterisation | about 27 core-minutes for 11 pin-state pairs | nor3_2 alone (3 pairs): 1303 core-seconds, 733 s wall on 2 cores |
| immunity, one pin and state | about 145 s | 356 s to 387 s on one core (17,387 to 23,062 transients) |
| transient, average | 80 ms | 19 ms (1115 s for 59,378 transients) |
| CI playback and paths | about 4 core-minutes | 79 s, signoff check spec |
| CI faults, 5 entries | about 6 core-minutes | 426 s, signoff check faults |
| whole CI | within 60 minutes on 2 cores | 1289 s |
| CI sample with nand4_1, 8 workers | not estimated | 137,174 transients, 481 s wall |
| whole library at tt | goal 10 minutes on 8 cores | not run: 6 of its 8 cells are not built or left out |

## 2. Notes

The rail-edge band (finding DR12) costs about 2.5 times the transients the plan counted
for a pin and state, so the immunity row is over its estimate. A transient costs a quarter
of the plan's 80 ms, because the step limit is a share of the run and the simulator runs
at reltol 1e-3, so the CI rows stay inside their limits.
