# Stage case file cut off inside a case table
[stage]
segments = 10

[[cell]]
name   = "sky130_fd_sc_hd__inv_1"
cases  = [
    { name = "low_one", kind = "low", pin = "A", drive = 1, cc_ff = 55,
