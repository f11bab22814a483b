* ------------------------------------------------------------------------------------------
* ideal_inverter.spice - comparator standing in for a cell in deck tests
* ------------------------------------------------------------------------------------------

* Output at the supply while A lies below the threshold and at ground above it; the step
* is a tanh 0.1 mV wide, so a run sees a clean switch yet Newton keeps a derivative
.param threshold = 0.9

.subckt ideal_inv A VGND VNB VPB VPWR Y
b_out Y VGND v = v(VPWR, VGND) * 0.5 * (1 - tanh((v(A, VGND) - threshold) / 1e-4))
.ends
