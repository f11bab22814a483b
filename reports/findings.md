# Findings

Each section below was written by the command that it names, from the run that it names.
A finding does not fail CI.

## Noise table properties

The noise tables of irna_sky130_fd_sc_hd__tt from run 20261220T214354Z-905fea9 were read back from the Liberty and checked against the stored probe results (H_dc and t_d), with `python -m irna.prove.properties`.

Every pin is held to the rules below. A rail entry equals the supply, and the least H_dc over the pin's sensitising states is used.

| rule | tables | limit |
|---|---|---|
| narrow rise | low, high | H at the narrowest non-rail W exceeds H at the widest W by at least 50 mV at every load |
| width step | all | no step toward narrower W falls by more than 2 mV |
| load step | all | no step toward larger C falls by more than 2 mV |
| dc height | low, high | the widest entry is within 15 mV of H_dc at every load where W_max >= 5 x t_d(C) |
| rail | below_low, above_high | a rail entry at every W >= t_d(C) |

The tables checked are counted per cell below.

| cell | tables |
|---|---|
| sky130_fd_sc_hd__nor3_2 | 12 |
| sky130_fd_sc_hd__inv_1 | 4 |
| sky130_fd_sc_hd__nand2_1 | 4 |
| sky130_fd_sc_hd__xnor2_1 | 4 |

Not checked, because the library does not hold them: sky130_fd_sc_hd__nand2_1 B low, sky130_fd_sc_hd__nand2_1 B high, sky130_fd_sc_hd__nand2_1 B below_low, sky130_fd_sc_hd__nand2_1 B above_high, sky130_fd_sc_hd__xnor2_1 A low, sky130_fd_sc_hd__xnor2_1 A high, sky130_fd_sc_hd__xnor2_1 A below_low, sky130_fd_sc_hd__xnor2_1 A above_high. The playback bench holds each to a row of `signoff/pending` or to the configuration's noise pins.

The 146 findings are listed below.

| cell | pin | table | rule | point | values | limit |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_low | dc height | C 49.48 fF, W 5806.80 ps | H 0.8017 V, H_dc 0.7847 V, off 17.0 mV | within 15 mV of H_dc where W >= 5 x t_d (3266.03 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_low | dc height | C 55.50 fF, W 5806.80 ps | H 0.8046 V, H_dc 0.7847 V, off 19.9 mV | within 15 mV of H_dc where W >= 5 x t_d (3616.49 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_low | dc height | C 62.25 fF, W 5806.80 ps | H 0.8076 V, H_dc 0.7847 V, off 22.8 mV | within 15 mV of H_dc where W >= 5 x t_d (4009.58 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_low | dc height | C 69.82 fF, W 5806.80 ps | H 0.8113 V, H_dc 0.7847 V, off 26.6 mV | within 15 mV of H_dc where W >= 5 x t_d (4450.51 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_low | dc height | C 78.32 fF, W 5806.80 ps | H 0.8150 V, H_dc 0.7847 V, off 30.3 mV | within 15 mV of H_dc where W >= 5 x t_d (4945.08 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_low | dc height | C 87.85 fF, W 5806.80 ps | H 0.8202 V, H_dc 0.7847 V, off 35.5 mV | within 15 mV of H_dc where W >= 5 x t_d (5499.83 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_low | dc height | C 93.12 fF, W 5806.80 ps | H 0.8225 V, H_dc 0.7847 V, off 37.8 mV | within 15 mV of H_dc where W >= 5 x t_d (5806.80 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 47.55 fF, W 5806.80 ps | H 1.0247 V, H_dc 1.0092 V, off 15.5 mV | within 15 mV of H_dc where W >= 5 x t_d (3153.86 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 50.19 fF, W 5806.80 ps | H 1.0263 V, H_dc 1.0092 V, off 17.1 mV | within 15 mV of H_dc where W >= 5 x t_d (3307.30 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 55.90 fF, W 5806.80 ps | H 1.0292 V, H_dc 1.0092 V, off 20.0 mV | within 15 mV of H_dc where W >= 5 x t_d (3640.14 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 62.27 fF, W 5806.80 ps | H 1.0329 V, H_dc 1.0092 V, off 23.7 mV | within 15 mV of H_dc where W >= 5 x t_d (4010.91 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 65.73 fF, W 5806.80 ps | H 1.0346 V, H_dc 1.0092 V, off 25.4 mV | within 15 mV of H_dc where W >= 5 x t_d (4211.85 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 69.37 fF, W 5806.80 ps | H 1.0367 V, H_dc 1.0092 V, off 27.5 mV | within 15 mV of H_dc where W >= 5 x t_d (4423.92 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 73.21 fF, W 5806.80 ps | H 1.0388 V, H_dc 1.0092 V, off 29.6 mV | within 15 mV of H_dc where W >= 5 x t_d (4647.75 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 77.27 fF, W 5806.80 ps | H 1.0415 V, H_dc 1.0092 V, off 32.3 mV | within 15 mV of H_dc where W >= 5 x t_d (4883.99 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 81.55 fF, W 5806.80 ps | H 1.0441 V, H_dc 1.0092 V, off 34.9 mV | within 15 mV of H_dc where W >= 5 x t_d (5133.31 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 86.07 fF, W 5806.80 ps | H 1.0472 V, H_dc 1.0092 V, off 38.0 mV | within 15 mV of H_dc where W >= 5 x t_d (5396.46 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 93.12 fF, W 5806.80 ps | H 1.0510 V, H_dc 1.0092 V, off 41.9 mV | within 15 mV of H_dc where W >= 5 x t_d (5806.80 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 45.81 fF, W 5752.85 ps | H 0.7936 V, H_dc 0.7760 V, off 17.6 mV | within 15 mV of H_dc where W >= 5 x t_d (2999.19 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 51.22 fF, W 5752.85 ps | H 0.7966 V, H_dc 0.7760 V, off 20.5 mV | within 15 mV of H_dc where W >= 5 x t_d (3314.03 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 57.27 fF, W 5752.85 ps | H 0.7995 V, H_dc 0.7760 V, off 23.4 mV | within 15 mV of H_dc where W >= 5 x t_d (3666.05 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 64.03 fF, W 5752.85 ps | H 0.8031 V, H_dc 0.7760 V, off 27.1 mV | within 15 mV of H_dc where W >= 5 x t_d (4059.63 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 71.59 fF, W 5752.85 ps | H 0.8076 V, H_dc 0.7760 V, off 31.5 mV | within 15 mV of H_dc where W >= 5 x t_d (4499.68 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 80.05 fF, W 5752.85 ps | H 0.8120 V, H_dc 0.7760 V, off 36.0 mV | within 15 mV of H_dc where W >= 5 x t_d (4991.70 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 89.50 fF, W 5752.85 ps | H 0.8172 V, H_dc 0.7760 V, off 41.2 mV | within 15 mV of H_dc where W >= 5 x t_d (5541.80 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 91.29 fF, W 5752.85 ps | H 0.8177 V, H_dc 0.7760 V, off 41.7 mV | within 15 mV of H_dc where W >= 5 x t_d (5646.28 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 93.12 fF, W 5752.85 ps | H 0.8187 V, H_dc 0.7760 V, off 42.7 mV | within 15 mV of H_dc where W >= 5 x t_d (5752.85 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 41.18 fF, W 5752.85 ps | H 1.0329 V, H_dc 1.0176 V, off 15.3 mV | within 15 mV of H_dc where W >= 5 x t_d (2729.66 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 46.08 fF, W 5752.85 ps | H 1.0358 V, H_dc 1.0176 V, off 18.2 mV | within 15 mV of H_dc where W >= 5 x t_d (3014.79 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 51.22 fF, W 5752.85 ps | H 1.0396 V, H_dc 1.0176 V, off 22.0 mV | within 15 mV of H_dc where W >= 5 x t_d (3314.21 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 56.94 fF, W 5752.85 ps | H 1.0434 V, H_dc 1.0176 V, off 25.8 mV | within 15 mV of H_dc where W >= 5 x t_d (3647.06 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 63.30 fF, W 5752.85 ps | H 1.0482 V, H_dc 1.0176 V, off 30.6 mV | within 15 mV of H_dc where W >= 5 x t_d (4017.07 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 70.37 fF, W 5752.85 ps | H 1.0530 V, H_dc 1.0176 V, off 35.4 mV | within 15 mV of H_dc where W >= 5 x t_d (4428.39 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 78.22 fF, W 5752.85 ps | H 1.0588 V, H_dc 1.0176 V, off 41.2 mV | within 15 mV of H_dc where W >= 5 x t_d (4885.62 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 86.96 fF, W 5752.85 ps | H 1.0656 V, H_dc 1.0176 V, off 48.0 mV | within 15 mV of H_dc where W >= 5 x t_d (5393.91 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 93.12 fF, W 5752.85 ps | H 1.0704 V, H_dc 1.0176 V, off 52.8 mV | within 15 mV of H_dc where W >= 5 x t_d (5752.85 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 42.70 fF, W 5617.15 ps | H 0.7871 V, H_dc 0.7718 V, off 15.3 mV | within 15 mV of H_dc where W >= 5 x t_d (2676.71 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 47.74 fF, W 5617.15 ps | H 0.7900 V, H_dc 0.7718 V, off 18.2 mV | within 15 mV of H_dc where W >= 5 x t_d (2970.69 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 53.17 fF, W 5617.15 ps | H 0.7929 V, H_dc 0.7718 V, off 21.1 mV | within 15 mV of H_dc where W >= 5 x t_d (3287.18 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 59.21 fF, W 5617.15 ps | H 0.7966 V, H_dc 0.7718 V, off 24.7 mV | within 15 mV of H_dc where W >= 5 x t_d (3639.65 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 65.94 fF, W 5617.15 ps | H 0.8002 V, H_dc 0.7718 V, off 28.4 mV | within 15 mV of H_dc where W >= 5 x t_d (4032.20 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 73.44 fF, W 5617.15 ps | H 0.8046 V, H_dc 0.7718 V, off 32.8 mV | within 15 mV of H_dc where W >= 5 x t_d (4469.38 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 81.79 fF, W 5617.15 ps | H 0.8098 V, H_dc 0.7718 V, off 38.0 mV | within 15 mV of H_dc where W >= 5 x t_d (4956.27 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 91.09 fF, W 5617.15 ps | H 0.8150 V, H_dc 0.7718 V, off 43.2 mV | within 15 mV of H_dc where W >= 5 x t_d (5498.51 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 93.12 fF, W 5617.15 ps | H 0.8157 V, H_dc 0.7718 V, off 43.9 mV | within 15 mV of H_dc where W >= 5 x t_d (5617.15 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_high | dc height | C 48.99 fF, W 5617.15 ps | H 1.0358 V, H_dc 1.0184 V, off 17.4 mV | within 15 mV of H_dc where W >= 5 x t_d (3043.66 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_high | dc height | C 54.23 fF, W 5617.15 ps | H 1.0396 V, H_dc 1.0184 V, off 21.2 mV | within 15 mV of H_dc where W >= 5 x t_d (3349.32 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_high | dc height | C 60.03 fF, W 5617.15 ps | H 1.0434 V, H_dc 1.0184 V, off 25.0 mV | within 15 mV of H_dc where W >= 5 x t_d (3687.68 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_high | dc height | C 66.46 fF, W 5617.15 ps | H 1.0482 V, H_dc 1.0184 V, off 29.8 mV | within 15 mV of H_dc where W >= 5 x t_d (4062.25 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_high | dc height | C 73.57 fF, W 5617.15 ps | H 1.0530 V, H_dc 1.0184 V, off 34.6 mV | within 15 mV of H_dc where W >= 5 x t_d (4476.91 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_high | dc height | C 81.44 fF, W 5617.15 ps | H 1.0597 V, H_dc 1.0184 V, off 41.4 mV | within 15 mV of H_dc where W >= 5 x t_d (4935.93 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_high | dc height | C 90.15 fF, W 5617.15 ps | H 1.0665 V, H_dc 1.0184 V, off 48.2 mV | within 15 mV of H_dc where W >= 5 x t_d (5444.06 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_high | dc height | C 93.12 fF, W 5617.15 ps | H 1.0695 V, H_dc 1.0184 V, off 51.1 mV | within 15 mV of H_dc where W >= 5 x t_d (5617.15 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 30.99 fF, W 5328.80 ps | H 0.8098 V, H_dc 0.7929 V, off 16.9 mV | within 15 mV of H_dc where W >= 5 x t_d (1215.67 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 34.63 fF, W 5328.80 ps | H 0.8127 V, H_dc 0.7929 V, off 19.9 mV | within 15 mV of H_dc where W >= 5 x t_d (1349.82 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 38.36 fF, W 5328.80 ps | H 0.8165 V, H_dc 0.7929 V, off 23.6 mV | within 15 mV of H_dc where W >= 5 x t_d (1487.60 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 42.49 fF, W 5328.80 ps | H 0.8202 V, H_dc 0.7929 V, off 27.3 mV | within 15 mV of H_dc where W >= 5 x t_d (1640.08 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 47.07 fF, W 5328.80 ps | H 0.8247 V, H_dc 0.7929 V, off 31.9 mV | within 15 mV of H_dc where W >= 5 x t_d (1808.99 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 52.14 fF, W 5328.80 ps | H 0.8293 V, H_dc 0.7929 V, off 36.4 mV | within 15 mV of H_dc where W >= 5 x t_d (1996.08 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 57.75 fF, W 5328.80 ps | H 0.8346 V, H_dc 0.7929 V, off 41.7 mV | within 15 mV of H_dc where W >= 5 x t_d (2203.33 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 63.97 fF, W 5328.80 ps | H 0.8407 V, H_dc 0.7929 V, off 47.9 mV | within 15 mV of H_dc where W >= 5 x t_d (2432.90 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 70.84 fF, W 5328.80 ps | H 0.8469 V, H_dc 0.7929 V, off 54.0 mV | within 15 mV of H_dc where W >= 5 x t_d (2686.46 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 78.21 fF, W 5328.80 ps | H 0.8539 V, H_dc 0.7929 V, off 61.0 mV | within 15 mV of H_dc where W >= 5 x t_d (2958.20 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 86.33 fF, W 5328.80 ps | H 0.8610 V, H_dc 0.7929 V, off 68.1 mV | within 15 mV of H_dc where W >= 5 x t_d (3258.18 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 95.31 fF, W 5328.80 ps | H 0.8689 V, H_dc 0.7929 V, off 76.0 mV | within 15 mV of H_dc where W >= 5 x t_d (3589.34 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 105.21 fF, W 5328.80 ps | H 0.8777 V, H_dc 0.7929 V, off 84.8 mV | within 15 mV of H_dc where W >= 5 x t_d (3954.91 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 116.14 fF, W 5328.80 ps | H 0.8866 V, H_dc 0.7929 V, off 93.7 mV | within 15 mV of H_dc where W >= 5 x t_d (4358.48 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 128.21 fF, W 5328.80 ps | H 0.8972 V, H_dc 0.7929 V, off 104.3 mV | within 15 mV of H_dc where W >= 5 x t_d (4803.99 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 142.43 fF, W 5328.80 ps | H 0.9087 V, H_dc 0.7929 V, off 115.9 mV | within 15 mV of H_dc where W >= 5 x t_d (5328.80 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 33.19 fF, W 5328.80 ps | H 1.0133 V, H_dc 0.9971 V, off 16.2 mV | within 15 mV of H_dc where W >= 5 x t_d (1296.91 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 36.83 fF, W 5328.80 ps | H 1.0160 V, H_dc 0.9971 V, off 19.0 mV | within 15 mV of H_dc where W >= 5 x t_d (1431.21 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 40.76 fF, W 5328.80 ps | H 1.0198 V, H_dc 0.9971 V, off 22.7 mV | within 15 mV of H_dc where W >= 5 x t_d (1576.30 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 45.11 fF, W 5328.80 ps | H 1.0235 V, H_dc 0.9971 V, off 26.4 mV | within 15 mV of H_dc where W >= 5 x t_d (1736.88 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 49.93 fF, W 5328.80 ps | H 1.0282 V, H_dc 0.9971 V, off 31.1 mV | within 15 mV of H_dc where W >= 5 x t_d (1914.60 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 55.26 fF, W 5328.80 ps | H 1.0339 V, H_dc 0.9971 V, off 36.8 mV | within 15 mV of H_dc where W >= 5 x t_d (2111.29 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 61.16 fF, W 5328.80 ps | H 1.0396 V, H_dc 0.9971 V, off 42.5 mV | within 15 mV of H_dc where W >= 5 x t_d (2328.97 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 67.68 fF, W 5328.80 ps | H 1.0462 V, H_dc 0.9971 V, off 49.1 mV | within 15 mV of H_dc where W >= 5 x t_d (2569.88 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 74.79 fF, W 5328.80 ps | H 1.0539 V, H_dc 0.9971 V, off 56.8 mV | within 15 mV of H_dc where W >= 5 x t_d (2832.09 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 82.56 fF, W 5328.80 ps | H 1.0617 V, H_dc 0.9971 V, off 64.6 mV | within 15 mV of H_dc where W >= 5 x t_d (3118.97 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 91.14 fF, W 5328.80 ps | H 1.0714 V, H_dc 0.9971 V, off 74.3 mV | within 15 mV of H_dc where W >= 5 x t_d (3435.66 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 100.61 fF, W 5328.80 ps | H 1.0813 V, H_dc 0.9971 V, off 84.2 mV | within 15 mV of H_dc where W >= 5 x t_d (3785.26 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 111.07 fF, W 5328.80 ps | H 1.0932 V, H_dc 0.9971 V, off 96.1 mV | within 15 mV of H_dc where W >= 5 x t_d (4171.19 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 122.61 fF, W 5328.80 ps | H 1.1053 V, H_dc 0.9971 V, off 108.2 mV | within 15 mV of H_dc where W >= 5 x t_d (4597.24 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 135.36 fF, W 5328.80 ps | H 1.1195 V, H_dc 0.9971 V, off 122.4 mV | within 15 mV of H_dc where W >= 5 x t_d (5067.56 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 142.43 fF, W 5328.80 ps | H 1.1272 V, H_dc 0.9971 V, off 130.1 mV | within 15 mV of H_dc where W >= 5 x t_d (5328.80 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 25.06 fF, W 5305.60 ps | H 0.8142 V, H_dc 0.7992 V, off 15.0 mV | within 15 mV of H_dc where W >= 5 x t_d (1009.28 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 27.88 fF, W 5305.60 ps | H 0.8172 V, H_dc 0.7992 V, off 18.0 mV | within 15 mV of H_dc where W >= 5 x t_d (1113.39 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 31.02 fF, W 5305.60 ps | H 0.8210 V, H_dc 0.7992 V, off 21.8 mV | within 15 mV of H_dc where W >= 5 x t_d (1229.22 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 34.51 fF, W 5305.60 ps | H 0.8247 V, H_dc 0.7992 V, off 25.5 mV | within 15 mV of H_dc where W >= 5 x t_d (1358.05 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 38.19 fF, W 5305.60 ps | H 0.8293 V, H_dc 0.7992 V, off 30.1 mV | within 15 mV of H_dc where W >= 5 x t_d (1493.81 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 42.26 fF, W 5305.60 ps | H 0.8338 V, H_dc 0.7992 V, off 34.6 mV | within 15 mV of H_dc where W >= 5 x t_d (1644.04 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 46.76 fF, W 5305.60 ps | H 0.8392 V, H_dc 0.7992 V, off 40.0 mV | within 15 mV of H_dc where W >= 5 x t_d (1810.28 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 51.74 fF, W 5305.60 ps | H 0.8454 V, H_dc 0.7992 V, off 46.2 mV | within 15 mV of H_dc where W >= 5 x t_d (1994.24 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 57.26 fF, W 5305.60 ps | H 0.8516 V, H_dc 0.7992 V, off 52.4 mV | within 15 mV of H_dc where W >= 5 x t_d (2197.80 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 63.36 fF, W 5305.60 ps | H 0.8586 V, H_dc 0.7992 V, off 59.4 mV | within 15 mV of H_dc where W >= 5 x t_d (2423.06 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 70.10 fF, W 5305.60 ps | H 0.8673 V, H_dc 0.7992 V, off 68.1 mV | within 15 mV of H_dc where W >= 5 x t_d (2672.00 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 77.32 fF, W 5305.60 ps | H 0.8753 V, H_dc 0.7992 V, off 76.1 mV | within 15 mV of H_dc where W >= 5 x t_d (2938.38 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 85.28 fF, W 5305.60 ps | H 0.8849 V, H_dc 0.7992 V, off 85.7 mV | within 15 mV of H_dc where W >= 5 x t_d (3232.17 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 94.05 fF, W 5305.60 ps | H 0.8947 V, H_dc 0.7992 V, off 95.5 mV | within 15 mV of H_dc where W >= 5 x t_d (3556.21 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 103.73 fF, W 5305.60 ps | H 0.9062 V, H_dc 0.7992 V, off 107.0 mV | within 15 mV of H_dc where W >= 5 x t_d (3913.60 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 114.41 fF, W 5305.60 ps | H 0.9188 V, H_dc 0.7992 V, off 119.6 mV | within 15 mV of H_dc where W >= 5 x t_d (4307.78 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 126.19 fF, W 5305.60 ps | H 0.9315 V, H_dc 0.7992 V, off 132.3 mV | within 15 mV of H_dc where W >= 5 x t_d (4742.53 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 132.52 fF, W 5305.60 ps | H 0.9390 V, H_dc 0.7992 V, off 139.8 mV | within 15 mV of H_dc where W >= 5 x t_d (4976.40 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 139.18 fF, W 5305.60 ps | H 0.9461 V, H_dc 0.7992 V, off 146.9 mV | within 15 mV of H_dc where W >= 5 x t_d (5222.03 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 140.31 fF, W 5305.60 ps | H 0.9478 V, H_dc 0.7992 V, off 148.6 mV | within 15 mV of H_dc where W >= 5 x t_d (5263.64 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 141.44 fF, W 5305.60 ps | H 0.9487 V, H_dc 0.7992 V, off 149.5 mV | within 15 mV of H_dc where W >= 5 x t_d (5305.60 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 28.66 fF, W 5305.60 ps | H 1.0059 V, H_dc 0.9908 V, off 15.1 mV | within 15 mV of H_dc where W >= 5 x t_d (1142.04 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 31.94 fF, W 5305.60 ps | H 1.0086 V, H_dc 0.9908 V, off 17.9 mV | within 15 mV of H_dc where W >= 5 x t_d (1263.36 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 35.54 fF, W 5305.60 ps | H 1.0123 V, H_dc 0.9908 V, off 21.6 mV | within 15 mV of H_dc where W >= 5 x t_d (1396.11 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 39.36 fF, W 5305.60 ps | H 1.0160 V, H_dc 0.9908 V, off 25.3 mV | within 15 mV of H_dc where W >= 5 x t_d (1537.18 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 43.59 fF, W 5305.60 ps | H 1.0207 V, H_dc 0.9908 V, off 30.0 mV | within 15 mV of H_dc where W >= 5 x t_d (1693.41 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 48.28 fF, W 5305.60 ps | H 1.0254 V, H_dc 0.9908 V, off 34.6 mV | within 15 mV of H_dc where W >= 5 x t_d (1866.44 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 53.47 fF, W 5305.60 ps | H 1.0310 V, H_dc 0.9908 V, off 40.3 mV | within 15 mV of H_dc where W >= 5 x t_d (2058.08 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 59.22 fF, W 5305.60 ps | H 1.0367 V, H_dc 0.9908 V, off 46.0 mV | within 15 mV of H_dc where W >= 5 x t_d (2270.32 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 65.59 fF, W 5305.60 ps | H 1.0434 V, H_dc 0.9908 V, off 52.6 mV | within 15 mV of H_dc where W >= 5 x t_d (2505.38 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 72.55 fF, W 5305.60 ps | H 1.0510 V, H_dc 0.9908 V, off 60.3 mV | within 15 mV of H_dc where W >= 5 x t_d (2762.26 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 80.08 fF, W 5305.60 ps | H 1.0597 V, H_dc 0.9908 V, off 69.0 mV | within 15 mV of H_dc where W >= 5 x t_d (3040.30 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 88.39 fF, W 5305.60 ps | H 1.0695 V, H_dc 0.9908 V, off 78.7 mV | within 15 mV of H_dc where W >= 5 x t_d (3347.21 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 97.57 fF, W 5305.60 ps | H 1.0793 V, H_dc 0.9908 V, off 88.5 mV | within 15 mV of H_dc where W >= 5 x t_d (3685.98 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 107.70 fF, W 5305.60 ps | H 1.0912 V, H_dc 0.9908 V, off 100.5 mV | within 15 mV of H_dc where W >= 5 x t_d (4059.92 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 118.88 fF, W 5305.60 ps | H 1.1033 V, H_dc 0.9908 V, off 112.5 mV | within 15 mV of H_dc where W >= 5 x t_d (4472.68 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 131.22 fF, W 5305.60 ps | H 1.1170 V, H_dc 0.9908 V, off 126.2 mV | within 15 mV of H_dc where W >= 5 x t_d (4928.29 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 141.44 fF, W 5305.60 ps | H 1.1288 V, H_dc 0.9908 V, off 138.0 mV | within 15 mV of H_dc where W >= 5 x t_d (5305.60 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 16.93 fF, W 5581.45 ps | H 0.7980 V, H_dc 0.7830 V, off 15.0 mV | within 15 mV of H_dc where W >= 5 x t_d (1540.31 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 18.88 fF, W 5581.45 ps | H 0.8009 V, H_dc 0.7830 V, off 18.0 mV | within 15 mV of H_dc where W >= 5 x t_d (1688.08 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 21.03 fF, W 5581.45 ps | H 0.8039 V, H_dc 0.7830 V, off 20.9 mV | within 15 mV of H_dc where W >= 5 x t_d (1850.95 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 23.43 fF, W 5581.45 ps | H 0.8049 V, H_dc 0.7830 V, off 21.9 mV | within 15 mV of H_dc where W >= 5 x t_d (2032.39 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 26.10 fF, W 5581.45 ps | H 0.8046 V, H_dc 0.7830 V, off 21.6 mV | within 15 mV of H_dc where W >= 5 x t_d (2234.49 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 29.07 fF, W 5581.45 ps | H 0.8053 V, H_dc 0.7830 V, off 22.4 mV | within 15 mV of H_dc where W >= 5 x t_d (2459.61 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 32.38 fF, W 5581.45 ps | H 0.8053 V, H_dc 0.7830 V, off 22.4 mV | within 15 mV of H_dc where W >= 5 x t_d (2710.38 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 34.14 fF, W 5581.45 ps | H 0.8051 V, H_dc 0.7830 V, off 22.1 mV | within 15 mV of H_dc where W >= 5 x t_d (2843.53 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 35.99 fF, W 5581.45 ps | H 0.8053 V, H_dc 0.7830 V, off 22.4 mV | within 15 mV of H_dc where W >= 5 x t_d (2983.92 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 37.88 fF, W 5581.45 ps | H 0.8055 V, H_dc 0.7830 V, off 22.5 mV | within 15 mV of H_dc where W >= 5 x t_d (3126.61 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 39.86 fF, W 5581.45 ps | H 0.8061 V, H_dc 0.7830 V, off 23.1 mV | within 15 mV of H_dc where W >= 5 x t_d (3276.76 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 41.94 fF, W 5581.45 ps | H 0.8058 V, H_dc 0.7830 V, off 22.8 mV | within 15 mV of H_dc where W >= 5 x t_d (3434.78 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 44.14 fF, W 5581.45 ps | H 0.8061 V, H_dc 0.7830 V, off 23.1 mV | within 15 mV of H_dc where W >= 5 x t_d (3601.06 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 46.45 fF, W 5581.45 ps | H 0.8065 V, H_dc 0.7830 V, off 23.5 mV | within 15 mV of H_dc where W >= 5 x t_d (3776.06 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 48.88 fF, W 5581.45 ps | H 0.8061 V, H_dc 0.7830 V, off 23.1 mV | within 15 mV of H_dc where W >= 5 x t_d (3960.21 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 51.44 fF, W 5581.45 ps | H 0.8062 V, H_dc 0.7830 V, off 23.2 mV | within 15 mV of H_dc where W >= 5 x t_d (4154.00 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 54.13 fF, W 5581.45 ps | H 0.8068 V, H_dc 0.7830 V, off 23.8 mV | within 15 mV of H_dc where W >= 5 x t_d (4357.94 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 56.97 fF, W 5581.45 ps | H 0.8066 V, H_dc 0.7830 V, off 23.6 mV | within 15 mV of H_dc where W >= 5 x t_d (4572.56 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 59.95 fF, W 5581.45 ps | H 0.8068 V, H_dc 0.7830 V, off 23.8 mV | within 15 mV of H_dc where W >= 5 x t_d (4798.41 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 63.09 fF, W 5581.45 ps | H 0.8076 V, H_dc 0.7830 V, off 24.6 mV | within 15 mV of H_dc where W >= 5 x t_d (5036.08 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 66.39 fF, W 5581.45 ps | H 0.8076 V, H_dc 0.7830 V, off 24.6 mV | within 15 mV of H_dc where W >= 5 x t_d (5286.19 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 68.31 fF, W 5581.45 ps | H 0.8079 V, H_dc 0.7830 V, off 25.0 mV | within 15 mV of H_dc where W >= 5 x t_d (5431.72 ps) |
| sky130_fd_sc_hd__xnor2_1 | B | noise_immunity_low | dc height | C 70.29 fF, W 5581.45 ps | H 0.8076 V, H_dc 0.7830 V, off 24.6 mV | within 15 mV of H_dc where W >= 5 x t_d (5581.45 ps) |

## Stage sweeps

The stage sweeps of `signoff run signoff/irna.toml` at commit 031af1c on library run 20261221T003445Z-3a27c19, 20261221T022945Z-031af1c were read from the benches' tables by `python -m irna.prove.stage_report signoff/irna.toml`. Each factor (Cc, aggressor slew, victim ground cap, victim drive) is swept over five values about a base case of each kind. A step against the direction that the article states (Glitch noise analysis and crosstalk analysis, What is glitch violation) by more than 1 mV, on RIP or on ROP_direct, is a finding.

The sweep runs and findings of each cell are listed below; a finding's row gives the step.

| cell | sweep runs or finding | findings or step |
|---|---|---|
| sky130_fd_sc_hd__nor3_2 | 40 | 0 |
| sky130_fd_sc_hd__a221oi_1 | 40 | 0 |
| sky130_fd_sc_hd__clkinv_8 | 40 | 0 |
| sky130_fd_sc_hd__nand2_1 | 40 | 0 |
| sky130_fd_sc_hd__inv_1 | 40 | 0 |

