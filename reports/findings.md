# Findings

Each section below was written by the command that it names, from the run that it names.
A finding does not fail CI.

## Noise table properties

The noise tables of irna_sky130_fd_sc_hd__tt from run 20261220T063302Z-71618aa were read back from the Liberty and checked against the stored probe results (H_dc and t_d), with `python -m irna.prove.properties`.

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
| sky130_fd_sc_hd__nand2_1 | 8 |

The 166 findings are listed below.

| cell | pin | table | rule | point | values | limit |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_low | dc height | C 49.82 fF, W 5806.80 ps | H 0.8017 V, H_dc 0.7847 V, off 17.0 mV | within 15 mV of H_dc where W >= 5 x t_d (3285.83 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_low | dc height | C 55.88 fF, W 5806.80 ps | H 0.8043 V, H_dc 0.7847 V, off 19.6 mV | within 15 mV of H_dc where W >= 5 x t_d (3638.70 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_low | dc height | C 62.68 fF, W 5806.80 ps | H 0.8076 V, H_dc 0.7847 V, off 22.9 mV | within 15 mV of H_dc where W >= 5 x t_d (4034.50 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_low | dc height | C 70.30 fF, W 5806.80 ps | H 0.8116 V, H_dc 0.7847 V, off 26.8 mV | within 15 mV of H_dc where W >= 5 x t_d (4478.45 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_low | dc height | C 78.86 fF, W 5806.80 ps | H 0.8155 V, H_dc 0.7847 V, off 30.8 mV | within 15 mV of H_dc where W >= 5 x t_d (4976.42 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_low | dc height | C 88.45 fF, W 5806.80 ps | H 0.8202 V, H_dc 0.7847 V, off 35.5 mV | within 15 mV of H_dc where W >= 5 x t_d (5534.99 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_low | dc height | C 93.12 fF, W 5806.80 ps | H 0.8222 V, H_dc 0.7847 V, off 37.5 mV | within 15 mV of H_dc where W >= 5 x t_d (5806.80 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 47.25 fF, W 5806.80 ps | H 1.0242 V, H_dc 1.0092 V, off 15.0 mV | within 15 mV of H_dc where W >= 5 x t_d (3136.10 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 49.86 fF, W 5806.80 ps | H 1.0256 V, H_dc 1.0092 V, off 16.4 mV | within 15 mV of H_dc where W >= 5 x t_d (3288.55 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 55.55 fF, W 5806.80 ps | H 1.0291 V, H_dc 1.0092 V, off 19.9 mV | within 15 mV of H_dc where W >= 5 x t_d (3619.26 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 61.87 fF, W 5806.80 ps | H 1.0320 V, H_dc 1.0092 V, off 22.9 mV | within 15 mV of H_dc where W >= 5 x t_d (3987.65 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 65.30 fF, W 5806.80 ps | H 1.0345 V, H_dc 1.0092 V, off 25.3 mV | within 15 mV of H_dc where W >= 5 x t_d (4187.30 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 68.92 fF, W 5806.80 ps | H 1.0362 V, H_dc 1.0092 V, off 27.0 mV | within 15 mV of H_dc where W >= 5 x t_d (4398.01 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 72.74 fF, W 5806.80 ps | H 1.0389 V, H_dc 1.0092 V, off 29.7 mV | within 15 mV of H_dc where W >= 5 x t_d (4620.40 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 76.78 fF, W 5806.80 ps | H 1.0409 V, H_dc 1.0092 V, off 31.7 mV | within 15 mV of H_dc where W >= 5 x t_d (4855.12 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 81.03 fF, W 5806.80 ps | H 1.0433 V, H_dc 1.0092 V, off 34.1 mV | within 15 mV of H_dc where W >= 5 x t_d (5102.85 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 85.52 fF, W 5806.80 ps | H 1.0462 V, H_dc 1.0092 V, off 37.1 mV | within 15 mV of H_dc where W >= 5 x t_d (5364.31 ps) |
| sky130_fd_sc_hd__nor3_2 | A | noise_immunity_high | dc height | C 93.12 fF, W 5806.80 ps | H 1.0510 V, H_dc 1.0092 V, off 41.8 mV | within 15 mV of H_dc where W >= 5 x t_d (5806.80 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 40.78 fF, W 5752.85 ps | H 0.7911 V, H_dc 0.7760 V, off 15.0 mV | within 15 mV of H_dc where W >= 5 x t_d (2706.42 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 46.12 fF, W 5752.85 ps | H 0.7937 V, H_dc 0.7760 V, off 17.7 mV | within 15 mV of H_dc where W >= 5 x t_d (3017.35 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 51.57 fF, W 5752.85 ps | H 0.7963 V, H_dc 0.7760 V, off 20.3 mV | within 15 mV of H_dc where W >= 5 x t_d (3334.34 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 57.66 fF, W 5752.85 ps | H 0.7997 V, H_dc 0.7760 V, off 23.6 mV | within 15 mV of H_dc where W >= 5 x t_d (3688.75 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 64.47 fF, W 5752.85 ps | H 0.8036 V, H_dc 0.7760 V, off 27.6 mV | within 15 mV of H_dc where W >= 5 x t_d (4085.01 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 72.08 fF, W 5752.85 ps | H 0.8076 V, H_dc 0.7760 V, off 31.6 mV | within 15 mV of H_dc where W >= 5 x t_d (4528.06 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 80.59 fF, W 5752.85 ps | H 0.8123 V, H_dc 0.7760 V, off 36.3 mV | within 15 mV of H_dc where W >= 5 x t_d (5023.43 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 90.11 fF, W 5752.85 ps | H 0.8171 V, H_dc 0.7760 V, off 41.0 mV | within 15 mV of H_dc where W >= 5 x t_d (5577.29 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 91.60 fF, W 5752.85 ps | H 0.8178 V, H_dc 0.7760 V, off 41.8 mV | within 15 mV of H_dc where W >= 5 x t_d (5664.35 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_low | dc height | C 93.12 fF, W 5752.85 ps | H 0.8191 V, H_dc 0.7760 V, off 43.0 mV | within 15 mV of H_dc where W >= 5 x t_d (5752.85 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 40.89 fF, W 5752.85 ps | H 1.0327 V, H_dc 1.0176 V, off 15.1 mV | within 15 mV of H_dc where W >= 5 x t_d (2712.67 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 45.78 fF, W 5752.85 ps | H 1.0356 V, H_dc 1.0176 V, off 18.0 mV | within 15 mV of H_dc where W >= 5 x t_d (2997.58 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 50.90 fF, W 5752.85 ps | H 1.0391 V, H_dc 1.0176 V, off 21.5 mV | within 15 mV of H_dc where W >= 5 x t_d (3295.08 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 56.58 fF, W 5752.85 ps | H 1.0426 V, H_dc 1.0176 V, off 25.0 mV | within 15 mV of H_dc where W >= 5 x t_d (3625.80 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 62.89 fF, W 5752.85 ps | H 1.0473 V, H_dc 1.0176 V, off 29.7 mV | within 15 mV of H_dc where W >= 5 x t_d (3993.43 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 69.92 fF, W 5752.85 ps | H 1.0520 V, H_dc 1.0176 V, off 34.4 mV | within 15 mV of H_dc where W >= 5 x t_d (4402.11 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 77.72 fF, W 5752.85 ps | H 1.0580 V, H_dc 1.0176 V, off 40.4 mV | within 15 mV of H_dc where W >= 5 x t_d (4856.41 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 86.40 fF, W 5752.85 ps | H 1.0651 V, H_dc 1.0176 V, off 47.5 mV | within 15 mV of H_dc where W >= 5 x t_d (5361.43 ps) |
| sky130_fd_sc_hd__nor3_2 | B | noise_immunity_high | dc height | C 93.12 fF, W 5752.85 ps | H 1.0705 V, H_dc 1.0176 V, off 52.9 mV | within 15 mV of H_dc where W >= 5 x t_d (5752.85 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 42.70 fF, W 5617.15 ps | H 0.7869 V, H_dc 0.7718 V, off 15.1 mV | within 15 mV of H_dc where W >= 5 x t_d (2676.71 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 47.74 fF, W 5617.15 ps | H 0.7895 V, H_dc 0.7718 V, off 17.7 mV | within 15 mV of H_dc where W >= 5 x t_d (2970.69 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 53.17 fF, W 5617.15 ps | H 0.7928 V, H_dc 0.7718 V, off 21.0 mV | within 15 mV of H_dc where W >= 5 x t_d (3287.18 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 59.21 fF, W 5617.15 ps | H 0.7961 V, H_dc 0.7718 V, off 24.3 mV | within 15 mV of H_dc where W >= 5 x t_d (3639.65 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 65.94 fF, W 5617.15 ps | H 0.8001 V, H_dc 0.7718 V, off 28.3 mV | within 15 mV of H_dc where W >= 5 x t_d (4032.20 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 73.44 fF, W 5617.15 ps | H 0.8048 V, H_dc 0.7718 V, off 33.0 mV | within 15 mV of H_dc where W >= 5 x t_d (4469.38 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 81.79 fF, W 5617.15 ps | H 0.8095 V, H_dc 0.7718 V, off 37.7 mV | within 15 mV of H_dc where W >= 5 x t_d (4956.27 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 91.09 fF, W 5617.15 ps | H 0.8149 V, H_dc 0.7718 V, off 43.1 mV | within 15 mV of H_dc where W >= 5 x t_d (5498.51 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_low | dc height | C 93.12 fF, W 5617.15 ps | H 0.8156 V, H_dc 0.7718 V, off 43.8 mV | within 15 mV of H_dc where W >= 5 x t_d (5617.15 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_high | dc height | C 48.99 fF, W 5617.15 ps | H 1.0358 V, H_dc 1.0184 V, off 17.4 mV | within 15 mV of H_dc where W >= 5 x t_d (3043.66 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_high | dc height | C 54.23 fF, W 5617.15 ps | H 1.0393 V, H_dc 1.0184 V, off 20.9 mV | within 15 mV of H_dc where W >= 5 x t_d (3349.32 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_high | dc height | C 60.03 fF, W 5617.15 ps | H 1.0434 V, H_dc 1.0184 V, off 25.0 mV | within 15 mV of H_dc where W >= 5 x t_d (3687.68 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_high | dc height | C 66.46 fF, W 5617.15 ps | H 1.0475 V, H_dc 1.0184 V, off 29.1 mV | within 15 mV of H_dc where W >= 5 x t_d (4062.25 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_high | dc height | C 73.57 fF, W 5617.15 ps | H 1.0534 V, H_dc 1.0184 V, off 35.0 mV | within 15 mV of H_dc where W >= 5 x t_d (4476.91 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_high | dc height | C 81.44 fF, W 5617.15 ps | H 1.0593 V, H_dc 1.0184 V, off 40.9 mV | within 15 mV of H_dc where W >= 5 x t_d (4935.93 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_high | dc height | C 90.15 fF, W 5617.15 ps | H 1.0671 V, H_dc 1.0184 V, off 48.7 mV | within 15 mV of H_dc where W >= 5 x t_d (5444.06 ps) |
| sky130_fd_sc_hd__nor3_2 | C | noise_immunity_high | dc height | C 93.12 fF, W 5617.15 ps | H 1.0695 V, H_dc 1.0184 V, off 51.1 mV | within 15 mV of H_dc where W >= 5 x t_d (5617.15 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 30.99 fF, W 5328.80 ps | H 0.8091 V, H_dc 0.7929 V, off 16.3 mV | within 15 mV of H_dc where W >= 5 x t_d (1215.67 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 34.63 fF, W 5328.80 ps | H 0.8131 V, H_dc 0.7929 V, off 20.2 mV | within 15 mV of H_dc where W >= 5 x t_d (1349.82 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 38.36 fF, W 5328.80 ps | H 0.8163 V, H_dc 0.7929 V, off 23.5 mV | within 15 mV of H_dc where W >= 5 x t_d (1487.60 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 42.49 fF, W 5328.80 ps | H 0.8203 V, H_dc 0.7929 V, off 27.4 mV | within 15 mV of H_dc where W >= 5 x t_d (1640.08 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 47.07 fF, W 5328.80 ps | H 0.8243 V, H_dc 0.7929 V, off 31.4 mV | within 15 mV of H_dc where W >= 5 x t_d (1808.99 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 52.14 fF, W 5328.80 ps | H 0.8296 V, H_dc 0.7929 V, off 36.8 mV | within 15 mV of H_dc where W >= 5 x t_d (1996.08 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 57.75 fF, W 5328.80 ps | H 0.8350 V, H_dc 0.7929 V, off 42.1 mV | within 15 mV of H_dc where W >= 5 x t_d (2203.33 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 63.97 fF, W 5328.80 ps | H 0.8404 V, H_dc 0.7929 V, off 47.5 mV | within 15 mV of H_dc where W >= 5 x t_d (2432.90 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 70.84 fF, W 5328.80 ps | H 0.8472 V, H_dc 0.7929 V, off 54.3 mV | within 15 mV of H_dc where W >= 5 x t_d (2686.46 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 78.21 fF, W 5328.80 ps | H 0.8534 V, H_dc 0.7929 V, off 60.5 mV | within 15 mV of H_dc where W >= 5 x t_d (2958.20 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 86.33 fF, W 5328.80 ps | H 0.8610 V, H_dc 0.7929 V, off 68.1 mV | within 15 mV of H_dc where W >= 5 x t_d (3258.18 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 95.31 fF, W 5328.80 ps | H 0.8687 V, H_dc 0.7929 V, off 75.8 mV | within 15 mV of H_dc where W >= 5 x t_d (3589.34 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 105.21 fF, W 5328.80 ps | H 0.8778 V, H_dc 0.7929 V, off 85.0 mV | within 15 mV of H_dc where W >= 5 x t_d (3954.91 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 116.14 fF, W 5328.80 ps | H 0.8871 V, H_dc 0.7929 V, off 94.2 mV | within 15 mV of H_dc where W >= 5 x t_d (4358.48 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 128.21 fF, W 5328.80 ps | H 0.8972 V, H_dc 0.7929 V, off 104.3 mV | within 15 mV of H_dc where W >= 5 x t_d (4803.99 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_low | dc height | C 142.43 fF, W 5328.80 ps | H 0.9088 V, H_dc 0.7929 V, off 115.9 mV | within 15 mV of H_dc where W >= 5 x t_d (5328.80 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 33.19 fF, W 5328.80 ps | H 1.0125 V, H_dc 0.9971 V, off 15.4 mV | within 15 mV of H_dc where W >= 5 x t_d (1296.91 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 36.83 fF, W 5328.80 ps | H 1.0160 V, H_dc 0.9971 V, off 18.9 mV | within 15 mV of H_dc where W >= 5 x t_d (1431.21 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 40.76 fF, W 5328.80 ps | H 1.0196 V, H_dc 0.9971 V, off 22.5 mV | within 15 mV of H_dc where W >= 5 x t_d (1576.30 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 45.11 fF, W 5328.80 ps | H 1.0238 V, H_dc 0.9971 V, off 26.7 mV | within 15 mV of H_dc where W >= 5 x t_d (1736.88 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 49.93 fF, W 5328.80 ps | H 1.0279 V, H_dc 0.9971 V, off 30.8 mV | within 15 mV of H_dc where W >= 5 x t_d (1914.60 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 55.26 fF, W 5328.80 ps | H 1.0333 V, H_dc 0.9971 V, off 36.2 mV | within 15 mV of H_dc where W >= 5 x t_d (2111.29 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 61.16 fF, W 5328.80 ps | H 1.0394 V, H_dc 0.9971 V, off 42.3 mV | within 15 mV of H_dc where W >= 5 x t_d (2328.97 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 67.68 fF, W 5328.80 ps | H 1.0460 V, H_dc 0.9971 V, off 48.9 mV | within 15 mV of H_dc where W >= 5 x t_d (2569.88 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 74.79 fF, W 5328.80 ps | H 1.0534 V, H_dc 0.9971 V, off 56.3 mV | within 15 mV of H_dc where W >= 5 x t_d (2832.09 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 82.56 fF, W 5328.80 ps | H 1.0620 V, H_dc 0.9971 V, off 64.9 mV | within 15 mV of H_dc where W >= 5 x t_d (3118.97 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 91.14 fF, W 5328.80 ps | H 1.0707 V, H_dc 0.9971 V, off 73.6 mV | within 15 mV of H_dc where W >= 5 x t_d (3435.66 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 100.61 fF, W 5328.80 ps | H 1.0813 V, H_dc 0.9971 V, off 84.2 mV | within 15 mV of H_dc where W >= 5 x t_d (3785.26 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 111.07 fF, W 5328.80 ps | H 1.0927 V, H_dc 0.9971 V, off 95.6 mV | within 15 mV of H_dc where W >= 5 x t_d (4171.19 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 122.61 fF, W 5328.80 ps | H 1.1055 V, H_dc 0.9971 V, off 108.4 mV | within 15 mV of H_dc where W >= 5 x t_d (4597.24 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 135.36 fF, W 5328.80 ps | H 1.1197 V, H_dc 0.9971 V, off 122.6 mV | within 15 mV of H_dc where W >= 5 x t_d (5067.56 ps) |
| sky130_fd_sc_hd__inv_1 | A | noise_immunity_high | dc height | C 142.43 fF, W 5328.80 ps | H 1.1269 V, H_dc 0.9971 V, off 129.8 mV | within 15 mV of H_dc where W >= 5 x t_d (5328.80 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 27.88 fF, W 5305.60 ps | H 0.8174 V, H_dc 0.7992 V, off 18.2 mV | within 15 mV of H_dc where W >= 5 x t_d (1113.39 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 31.02 fF, W 5305.60 ps | H 0.8206 V, H_dc 0.7992 V, off 21.4 mV | within 15 mV of H_dc where W >= 5 x t_d (1229.22 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 34.51 fF, W 5305.60 ps | H 0.8246 V, H_dc 0.7992 V, off 25.4 mV | within 15 mV of H_dc where W >= 5 x t_d (1358.05 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 38.19 fF, W 5305.60 ps | H 0.8292 V, H_dc 0.7992 V, off 30.0 mV | within 15 mV of H_dc where W >= 5 x t_d (1493.81 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 42.26 fF, W 5305.60 ps | H 0.8339 V, H_dc 0.7992 V, off 34.7 mV | within 15 mV of H_dc where W >= 5 x t_d (1644.04 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 46.76 fF, W 5305.60 ps | H 0.8392 V, H_dc 0.7992 V, off 40.0 mV | within 15 mV of H_dc where W >= 5 x t_d (1810.28 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 51.74 fF, W 5305.60 ps | H 0.8453 V, H_dc 0.7992 V, off 46.1 mV | within 15 mV of H_dc where W >= 5 x t_d (1994.24 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 57.26 fF, W 5305.60 ps | H 0.8520 V, H_dc 0.7992 V, off 52.9 mV | within 15 mV of H_dc where W >= 5 x t_d (2197.80 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 63.36 fF, W 5305.60 ps | H 0.8589 V, H_dc 0.7992 V, off 59.7 mV | within 15 mV of H_dc where W >= 5 x t_d (2423.06 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 70.10 fF, W 5305.60 ps | H 0.8672 V, H_dc 0.7992 V, off 68.0 mV | within 15 mV of H_dc where W >= 5 x t_d (2672.00 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 77.32 fF, W 5305.60 ps | H 0.8755 V, H_dc 0.7992 V, off 76.3 mV | within 15 mV of H_dc where W >= 5 x t_d (2938.38 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 85.28 fF, W 5305.60 ps | H 0.8847 V, H_dc 0.7992 V, off 85.5 mV | within 15 mV of H_dc where W >= 5 x t_d (3232.17 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 94.05 fF, W 5305.60 ps | H 0.8946 V, H_dc 0.7992 V, off 95.4 mV | within 15 mV of H_dc where W >= 5 x t_d (3556.21 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 103.73 fF, W 5305.60 ps | H 0.9061 V, H_dc 0.7992 V, off 106.9 mV | within 15 mV of H_dc where W >= 5 x t_d (3913.60 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 114.41 fF, W 5305.60 ps | H 0.9185 V, H_dc 0.7992 V, off 119.3 mV | within 15 mV of H_dc where W >= 5 x t_d (4307.78 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 126.19 fF, W 5305.60 ps | H 0.9318 V, H_dc 0.7992 V, off 132.6 mV | within 15 mV of H_dc where W >= 5 x t_d (4742.53 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 132.52 fF, W 5305.60 ps | H 0.9392 V, H_dc 0.7992 V, off 140.0 mV | within 15 mV of H_dc where W >= 5 x t_d (4976.40 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 139.18 fF, W 5305.60 ps | H 0.9461 V, H_dc 0.7992 V, off 146.9 mV | within 15 mV of H_dc where W >= 5 x t_d (5222.03 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 140.31 fF, W 5305.60 ps | H 0.9474 V, H_dc 0.7992 V, off 148.2 mV | within 15 mV of H_dc where W >= 5 x t_d (5263.64 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_low | dc height | C 141.44 fF, W 5305.60 ps | H 0.9491 V, H_dc 0.7992 V, off 149.9 mV | within 15 mV of H_dc where W >= 5 x t_d (5305.60 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 31.74 fF, W 5305.60 ps | H 1.0086 V, H_dc 0.9908 V, off 17.9 mV | within 15 mV of H_dc where W >= 5 x t_d (1255.89 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 35.33 fF, W 5305.60 ps | H 1.0116 V, H_dc 0.9908 V, off 20.8 mV | within 15 mV of H_dc where W >= 5 x t_d (1388.29 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 39.13 fF, W 5305.60 ps | H 1.0158 V, H_dc 0.9908 V, off 25.0 mV | within 15 mV of H_dc where W >= 5 x t_d (1528.51 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 43.33 fF, W 5305.60 ps | H 1.0199 V, H_dc 0.9908 V, off 29.2 mV | within 15 mV of H_dc where W >= 5 x t_d (1683.81 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 47.99 fF, W 5305.60 ps | H 1.0248 V, H_dc 0.9908 V, off 34.0 mV | within 15 mV of H_dc where W >= 5 x t_d (1855.81 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 53.15 fF, W 5305.60 ps | H 1.0302 V, H_dc 0.9908 V, off 39.4 mV | within 15 mV of H_dc where W >= 5 x t_d (2046.31 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 58.87 fF, W 5305.60 ps | H 1.0363 V, H_dc 0.9908 V, off 45.5 mV | within 15 mV of H_dc where W >= 5 x t_d (2257.28 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 65.20 fF, W 5305.60 ps | H 1.0430 V, H_dc 0.9908 V, off 52.2 mV | within 15 mV of H_dc where W >= 5 x t_d (2490.94 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 72.13 fF, W 5305.60 ps | H 1.0510 V, H_dc 0.9908 V, off 60.2 mV | within 15 mV of H_dc where W >= 5 x t_d (2746.82 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 79.62 fF, W 5305.60 ps | H 1.0591 V, H_dc 0.9908 V, off 68.3 mV | within 15 mV of H_dc where W >= 5 x t_d (3023.25 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 87.88 fF, W 5305.60 ps | H 1.0684 V, H_dc 0.9908 V, off 77.7 mV | within 15 mV of H_dc where W >= 5 x t_d (3328.39 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 97.01 fF, W 5305.60 ps | H 1.0785 V, H_dc 0.9908 V, off 87.8 mV | within 15 mV of H_dc where W >= 5 x t_d (3665.20 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 107.08 fF, W 5305.60 ps | H 1.0900 V, H_dc 0.9908 V, off 99.3 mV | within 15 mV of H_dc where W >= 5 x t_d (4036.99 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 118.19 fF, W 5305.60 ps | H 1.1023 V, H_dc 0.9908 V, off 111.5 mV | within 15 mV of H_dc where W >= 5 x t_d (4447.37 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 130.46 fF, W 5305.60 ps | H 1.1166 V, H_dc 0.9908 V, off 125.9 mV | within 15 mV of H_dc where W >= 5 x t_d (4900.35 ps) |
| sky130_fd_sc_hd__nand2_1 | A | noise_immunity_high | dc height | C 141.44 fF, W 5305.60 ps | H 1.1285 V, H_dc 0.9908 V, off 137.8 mV | within 15 mV of H_dc where W >= 5 x t_d (5305.60 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 21.90 fF, W 5341.40 ps | H 0.8120 V, H_dc 0.7951 V, off 16.9 mV | within 15 mV of H_dc where W >= 5 x t_d (934.33 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 24.37 fF, W 5341.40 ps | H 0.8153 V, H_dc 0.7951 V, off 20.2 mV | within 15 mV of H_dc where W >= 5 x t_d (1025.55 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 27.13 fF, W 5341.40 ps | H 0.8186 V, H_dc 0.7951 V, off 23.5 mV | within 15 mV of H_dc where W >= 5 x t_d (1127.08 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 30.19 fF, W 5341.40 ps | H 0.8219 V, H_dc 0.7951 V, off 26.8 mV | within 15 mV of H_dc where W >= 5 x t_d (1240.07 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 31.85 fF, W 5341.40 ps | H 0.8242 V, H_dc 0.7951 V, off 29.1 mV | within 15 mV of H_dc where W >= 5 x t_d (1301.27 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 33.60 fF, W 5341.40 ps | H 0.8258 V, H_dc 0.7951 V, off 30.7 mV | within 15 mV of H_dc where W >= 5 x t_d (1365.84 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 35.36 fF, W 5341.40 ps | H 0.8279 V, H_dc 0.7951 V, off 32.8 mV | within 15 mV of H_dc where W >= 5 x t_d (1430.70 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 37.21 fF, W 5341.40 ps | H 0.8305 V, H_dc 0.7951 V, off 35.4 mV | within 15 mV of H_dc where W >= 5 x t_d (1498.97 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 39.13 fF, W 5341.40 ps | H 0.8322 V, H_dc 0.7951 V, off 37.1 mV | within 15 mV of H_dc where W >= 5 x t_d (1569.65 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 41.15 fF, W 5341.40 ps | H 0.8345 V, H_dc 0.7951 V, off 39.4 mV | within 15 mV of H_dc where W >= 5 x t_d (1643.98 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 45.50 fF, W 5341.40 ps | H 0.8399 V, H_dc 0.7951 V, off 44.8 mV | within 15 mV of H_dc where W >= 5 x t_d (1804.32 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 50.31 fF, W 5341.40 ps | H 0.8453 V, H_dc 0.7951 V, off 50.2 mV | within 15 mV of H_dc where W >= 5 x t_d (1981.61 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 55.62 fF, W 5341.40 ps | H 0.8515 V, H_dc 0.7951 V, off 56.3 mV | within 15 mV of H_dc where W >= 5 x t_d (2177.64 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 61.50 fF, W 5341.40 ps | H 0.8576 V, H_dc 0.7951 V, off 62.5 mV | within 15 mV of H_dc where W >= 5 x t_d (2394.39 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 64.67 fF, W 5341.40 ps | H 0.8614 V, H_dc 0.7951 V, off 66.3 mV | within 15 mV of H_dc where W >= 5 x t_d (2511.21 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 68.00 fF, W 5341.40 ps | H 0.8646 V, H_dc 0.7951 V, off 69.5 mV | within 15 mV of H_dc where W >= 5 x t_d (2634.04 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 71.44 fF, W 5341.40 ps | H 0.8687 V, H_dc 0.7951 V, off 73.6 mV | within 15 mV of H_dc where W >= 5 x t_d (2760.72 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 75.05 fF, W 5341.40 ps | H 0.8722 V, H_dc 0.7951 V, off 77.1 mV | within 15 mV of H_dc where W >= 5 x t_d (2893.79 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 78.81 fF, W 5341.40 ps | H 0.8761 V, H_dc 0.7951 V, off 81.0 mV | within 15 mV of H_dc where W >= 5 x t_d (3032.60 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 82.77 fF, W 5341.40 ps | H 0.8807 V, H_dc 0.7951 V, off 85.6 mV | within 15 mV of H_dc where W >= 5 x t_d (3178.37 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 91.28 fF, W 5341.40 ps | H 0.8892 V, H_dc 0.7951 V, off 94.1 mV | within 15 mV of H_dc where W >= 5 x t_d (3492.21 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 95.86 fF, W 5341.40 ps | H 0.8942 V, H_dc 0.7951 V, off 99.1 mV | within 15 mV of H_dc where W >= 5 x t_d (3661.04 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 100.67 fF, W 5341.40 ps | H 0.8986 V, H_dc 0.7951 V, off 103.5 mV | within 15 mV of H_dc where W >= 5 x t_d (3838.33 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 111.02 fF, W 5341.40 ps | H 0.9088 V, H_dc 0.7951 V, off 113.6 mV | within 15 mV of H_dc where W >= 5 x t_d (4220.06 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 122.44 fF, W 5341.40 ps | H 0.9205 V, H_dc 0.7951 V, off 125.4 mV | within 15 mV of H_dc where W >= 5 x t_d (4641.04 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 128.59 fF, W 5341.40 ps | H 0.9258 V, H_dc 0.7951 V, off 130.6 mV | within 15 mV of H_dc where W >= 5 x t_d (4867.50 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 135.04 fF, W 5341.40 ps | H 0.9317 V, H_dc 0.7951 V, off 136.6 mV | within 15 mV of H_dc where W >= 5 x t_d (5105.32 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_low | dc height | C 141.44 fF, W 5341.40 ps | H 0.9377 V, H_dc 0.7951 V, off 142.6 mV | within 15 mV of H_dc where W >= 5 x t_d (5341.40 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_high | dc height | C 30.43 fF, W 5341.40 ps | H 1.0127 V, H_dc 0.9973 V, off 15.4 mV | within 15 mV of H_dc where W >= 5 x t_d (1248.77 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_high | dc height | C 34.04 fF, W 5341.40 ps | H 1.0163 V, H_dc 0.9973 V, off 18.9 mV | within 15 mV of H_dc where W >= 5 x t_d (1382.09 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_high | dc height | C 37.82 fF, W 5341.40 ps | H 1.0198 V, H_dc 0.9973 V, off 22.5 mV | within 15 mV of H_dc where W >= 5 x t_d (1521.14 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_high | dc height | C 41.97 fF, W 5341.40 ps | H 1.0234 V, H_dc 0.9973 V, off 26.1 mV | within 15 mV of H_dc where W >= 5 x t_d (1674.14 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_high | dc height | C 46.57 fF, W 5341.40 ps | H 1.0281 V, H_dc 0.9973 V, off 30.8 mV | within 15 mV of H_dc where W >= 5 x t_d (1843.93 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_high | dc height | C 51.68 fF, W 5341.40 ps | H 1.0335 V, H_dc 0.9973 V, off 36.2 mV | within 15 mV of H_dc where W >= 5 x t_d (2032.36 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_high | dc height | C 57.35 fF, W 5341.40 ps | H 1.0390 V, H_dc 0.9973 V, off 41.7 mV | within 15 mV of H_dc where W >= 5 x t_d (2241.46 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_high | dc height | C 63.65 fF, W 5341.40 ps | H 1.0456 V, H_dc 0.9973 V, off 48.3 mV | within 15 mV of H_dc where W >= 5 x t_d (2473.51 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_high | dc height | C 70.60 fF, W 5341.40 ps | H 1.0536 V, H_dc 0.9973 V, off 56.3 mV | within 15 mV of H_dc where W >= 5 x t_d (2729.75 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_high | dc height | C 77.99 fF, W 5341.40 ps | H 1.0616 V, H_dc 0.9973 V, off 64.3 mV | within 15 mV of H_dc where W >= 5 x t_d (3002.35 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_high | dc height | C 86.16 fF, W 5341.40 ps | H 1.0702 V, H_dc 0.9973 V, off 72.9 mV | within 15 mV of H_dc where W >= 5 x t_d (3303.49 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_high | dc height | C 95.19 fF, W 5341.40 ps | H 1.0809 V, H_dc 0.9973 V, off 83.6 mV | within 15 mV of H_dc where W >= 5 x t_d (3636.17 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_high | dc height | C 105.16 fF, W 5341.40 ps | H 1.0916 V, H_dc 0.9973 V, off 94.3 mV | within 15 mV of H_dc where W >= 5 x t_d (4003.70 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_high | dc height | C 116.17 fF, W 5341.40 ps | H 1.1044 V, H_dc 0.9973 V, off 107.1 mV | within 15 mV of H_dc where W >= 5 x t_d (4409.71 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_high | dc height | C 128.34 fF, W 5341.40 ps | H 1.1180 V, H_dc 0.9973 V, off 120.6 mV | within 15 mV of H_dc where W >= 5 x t_d (4858.25 ps) |
| sky130_fd_sc_hd__nand2_1 | B | noise_immunity_high | dc height | C 141.44 fF, W 5341.40 ps | H 1.1330 V, H_dc 0.9973 V, off 135.7 mV | within 15 mV of H_dc where W >= 5 x t_d (5341.40 ps) |
