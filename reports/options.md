# Simulator options

irna characterises with the options of the `[spice]` table of `signoff/irna.common.toml`
(`noinit klu method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16 trtol=7`). signoff writes that line into its own decks and its own line
(`noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09`) after it, and in ngspice the later option wins, so signoff's arcs and
reference checks simulate at its own trtol and abstol. The figures below run irna's decks
twice on sky130_fd_sc_hd__nor3_2 pin A, once as irna runs them and once with signoff's line added after
irna's, at the same step limits. Run 20261220T035433Z-acf1630, written by `python -m irna.prove.options signoff/irna-ci.toml`.

The NLDM point is input slew 122.5 ps and load 9.91 fF. The immunity point
is the low kind at W 315.8 ps and C 9.91 fF, bisected from the same
first bracket with both option lines to 0.05 mV in place of irna's 1 mV. Each difference is given against the specification's
bound at that value (max(5%, 2 ps) for delay and slew, max(5% of H, 15 mV) for H), and the test
`tests/test_options.py` fails where it exceeds a tenth of that bound.

| figure | irna's options | signoff's options | difference | bound | difference over bound |
|---|---|---|---|---|---|
| cell_rise | 236.794 ps | 236.790 ps | +0.004 ps | 11.84 ps | 0.000 |
| rise_transition | 202.819 ps | 202.811 ps | +0.008 ps | 10.14 ps | 0.001 |
| cell_fall | 71.648 ps | 71.646 ps | +0.002 ps | 3.58 ps | 0.001 |
| fall_transition | 47.743 ps | 47.746 ps | -0.003 ps | 2.39 ps | 0.001 |
| noise_immunity_low | 924.987 mV | 925.554 mV | -0.567 mV | 46.28 mV | 0.012 |

The bisection took 16 transients in 0.7 s with irna's options and
16 transients in 0.8 s with signoff's. The differences stay
small because irna's decks bound the time step directly, to a 200th of a noise
transient and a 1000th of an NLDM one, so trtol decides few steps.
