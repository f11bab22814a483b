# Receiver model

The receiver model predicts a cell's output peak (ROP) from the simulated RIP waveform at its
pin. Every internal node of the group of devices channel-connected to Y is a state of the
model, and the devices are partitioned at those nodes into segments, each with current and
capacitance tables over its own variables (README, section 3.1). The stage benches judge the
prediction against a direct ngspice run of the whole coupled stage, within 25 mV.

## 1. Choice of form

The form was chosen on nor3_2, whose pins sit at the top (A), in the middle (B) and at the
bottom (C) of the pfet stack. The stage benches of `irna-ci` were run on a CI build at
commit 3a27c19, and the segment form (as built at commit 05ffcd9) was judged on their saved
RIP waveforms, 47 cases of each cell. The one-node
form of the plan (the whole group as one segment between Y and the rails, its internal nodes
left free in the `dc` and `ac` sweeps, the same steps and keep rule) was built by a trial
script outside the project on the same build and cases. The worst error ROP_predicted -
ROP_direct and the cases within 25 mV of each kind are listed below.

| pin | kind | cases | one-node form | segment form |
|---|---|---|---|---|
| A (top) | low | 10 | 8 within, worst +94.4 mV | 10 within, worst +3.48 mV |
| A (top) | high | 9 | 5 within, worst +498.6 mV, one case driven below the axes | 9 within, worst +1.81 mV |
| B (middle) | low | 8 | 8 within, worst +18.8 mV | 8 within, worst +2.88 mV |
| B (middle) | high | 8 | 6 within, worst +142.3 mV | 8 within, worst +1.39 mV |
| C (bottom) | low | 7 | 7 within, worst +7.4 mV | 7 within, worst +3.22 mV |
| C (bottom) | high | 5 | 5 within, worst +1.0 mV | 5 within, worst -0.78 mV |

The one-node form misses where the stack nodes must be charged before Y moves: pin A in the
high kind, whose stack nodes rest cut off at 0.52 and 0.50 V, and the cases near the failure
level. The segment form is therefore the model of every single-stage arc. Arcs whose group
holds a device gated by an internal node (buf_1, xnor2_1 and mux2i_1) are classified as
two-stage and are not modelled yet.

## 2. Prediction

The whole library was characterised by `make lib` (library run 20261221T003445Z-3a27c19),
its receiver models were added by `irna characterise signoff/irna.toml --steps receiver`
(run 20261221T022945Z-031af1c), and `signoff run signoff/irna.toml` at commit 031af1c judged
them (verdict OPEN on nand4_1 alone, spec 170 of 170 rows). Every reference case of the five
single-stage cells was predicted, 47 a cell, and no prediction stopped. The worst error
ROP_predicted - ROP_direct of each kind is listed below (`reports/stage-reference.md`,
section 7).

| cell | low kind (25 cases) | high kind (22 cases) |
|---|---|---|
| nor3_2 | +3.82 mV (low_flip_a) | -3.27 mV (high_flip_a) |
| a221oi_1 | +3.26 mV (low_flip_a) | -0.89 mV (high_flip_a) |
| clkinv_8 | +0.71 mV (low_load_a) | +0.83 mV (high_above_a) |
| nand2_1 | +2.20 mV (low_flip_a) | +6.21 mV (high_above_a) |
| inv_1 | +2.34 mV (low_above_a) | +2.86 mV (high_above_a) |

The same run checked each model's tables against second simulations. At a stored grid point
every current table met a one-line `op` within 0.003 of its bound (0.1% or 1 nA), and every
capacitance met its charge ramps within 0.87% (bound 2%), with at least four ramp points of
each kind. Between stored points a current misses that bound by up to 17 times (nor3_2 B's
middle pfet at vin 0.69 V), where the keep rule allows 2 mV times the segment's
conductance; this row is printed and does not gate (irna design review, R10.5).

## 3. Cost and size

The tables of each model were measured by one worker, four at a time on four cores, in run
20261221T012318Z-ff38b00; the measurement has not changed since. Measured points are the
`dc` and `ac` bias points of all its tables; stored values are those the keep rule leaves in
the companion file of run 20261221T022945Z-031af1c.

| pin | state | form | nodes | segments | measured points | stored values | seconds |
|---|---|---|---|---|---|---|---|
| a221oi_1 A1 | A21B10B20C10 | stack, three-variable tables | 5 | 9 | 1658410 | 789527 | 59.4 |
| a221oi_1 A2 | A11B10B20C10 | stack | 5 | 9 | 481301 | 103459 | 38.6 |
| a221oi_1 B1 | A10A20B21C10 | stack, three-variable tables | 5 | 9 | 2415229 | 1155220 | 64.6 |
| clkinv_8 A | none | one node | 1 | 2 | 129366 | 22339 | 34.7 |
| inv_1 A | none | one node | 1 | 2 | 129366 | 21443 | 16.2 |
| nand2_1 A | B1 | stack, three-variable tables | 2 | 4 | 1421362 | 737958 | 42.7 |
| nand2_1 B | A1 | stack | 2 | 4 | 244253 | 51702 | 23.1 |
| nor3_2 A | B0C0 | stack | 3 | 5 | 331347 | 71102 | 31.6 |
| nor3_2 B | A0C0 | stack, three-variable tables | 3 | 5 | 1149735 | 512641 | 48.6 |
| nor3_2 C | A0B0 | stack, three-variable tables | 3 | 5 | 1676568 | 921347 | 64.7 |

The whole library's main Liberty is 0.78 MB and its companion file 53.7 MB (82.6 MB before
the keep rule refined each axis alone first, irna design review R10.7); each stage and
receiver bench reads it once. The one-node form was not timed.

In the CI sample (library run 20261221T011711Z-56f6a4e, 2 workers on 2 cores) the six
receiver jobs took 17.5 s (inv_1 A) to 72.9 s (nor3_2 C), 243 s of one core in all, and the
three stage benches predicted their 141 cases within 6.21 mV (nand2_1), 3.48 mV (nor3_2) and
2.97 mV (inv_1) (`reports/budget.md`, section 9).

## 4. Faults

The Release 2 faults were measured on the stage runs of the CI build at commit 3a27c19,
before their entries were added. Each moves the prediction far past the 25 mV bound.

| fault | patch | move |
|---|---|---|
| `inv_1_stage_rip_criterion` | the stage comparison takes RIP for ROP_predicted | worst \|RIP - ROP_direct\| of inv_1 1254 mV |
| `inv_1_prediction_load_pf_as_ff` | the prediction drives a thousandth of the case's load | worst error of inv_1 1770 mV (high_above_c, 142 fF taken as 0.14 fF) |
| `nor3_2_pull_down_long_receiver` | nor3_2 B's model characterised with the first pull-down at twice its length | worst error of nor3_2 B -135 mV (low_flip_b) |

The swapped noise tables and the 90% width reach no Release 2 part, because the stage
benches read no noise table, and their Release 1 entries catch them.
