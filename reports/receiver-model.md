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

RESULTS

## 3. Cost and size

COST

## 4. Faults

The Release 2 faults were measured on the stage runs of the CI build at commit 3a27c19,
before their entries were added. Each moves the prediction far past the 25 mV bound.

| fault | patch | move |
|---|---|---|
| `inv_1_stage_rip_criterion` | the stage comparison takes RIP for ROP_predicted | worst \|RIP - ROP_direct\| of inv_1 1254 mV |
| `inv_1_prediction_load_pf_as_ff` | the prediction takes the load in pF as fF | worst error of inv_1 1770 mV (high_above_c, 142 fF taken as 0.14 fF) |
| `nor3_2_pull_down_long_receiver` | nor3_2 B's model characterised with the first pull-down at twice its length | worst error of nor3_2 B -135 mV (low_flip_b) |

The swapped noise tables and the 90% width reach no Release 2 part, because the stage
benches read no noise table, and their Release 1 entries catch them.
