# Stage case file for the unit tests: two cases of nor3_2 with a sweep, two of inv_1

[stage]
segments            = 10
victim_r_ohm        = 1000
aggressor_r_ohm     = 200
aggressor_ground_ff = 20
aggressor_drive     = 4
start_ps            = 200
tail_ps             = 4000
step_ps             = 2

[[cell]]
name   = "sky130_fd_sc_hd__nor3_2"
lumped = "low_one"
cases  = [
    { name = "low_one", kind = "low", pin = "A", state = "B0C0", drive = 1, cc_ff = 50, slew_ps = 50, ground_ff = 40, load_ff = 0.5 },
    { name = "high_one", kind = "high", pin = "B", state = "A0C0", drive = 2, cc_ff = 30, slew_ps = 50, ground_ff = 20, load_ff = 3 },
]

[[cell.sweeps]]
kind      = "low"
pin       = "A"
state     = "B0C0"
drive     = 1
cc_ff     = 100
slew_ps   = 50
ground_ff = 20
load_ff   = 3
values    = { cc = [50, 75, 100, 125, 150], slew = [20, 50, 100, 200, 400], ground = [10, 15, 20, 30, 40], drive = [1, 2, 4, 6, 8] }

[[cell]]
name   = "sky130_fd_sc_hd__inv_1"
lumped = "low_lumped"
cases  = [
    { name = "low_lumped", kind = "low", pin = "A", state = "none", drive = 1, cc_ff = 55, slew_ps = 50, ground_ff = 40, load_ff = 0.5 },
    { name = "high_one", kind = "high", pin = "A", state = "none", drive = 1, cc_ff = 46, slew_ps = 50, ground_ff = 20, load_ff = 0.5 },
]
