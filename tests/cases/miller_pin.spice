* ------------------------------------------------------------------------------------------
* miller_pin.spice - a pin with a gate and a Miller capacitor into an ideal inverter
* ------------------------------------------------------------------------------------------

* The output is a comparator at 0.6 V whose step is a tanh 20 mV wide, so it crosses half
* the supply exactly when A passes 0.6 V. A draws the charge of 2 fF to ground and of 1 fF
* to Y, which swings the other way; the comparator's source is unaffected by either.
.param threshold = 0.6

.subckt miller_pin A VGND VNB VPB VPWR Y
c_gate A VGND 2f
c_miller A Y 1f
b_out Y VGND v = v(VPWR, VGND) * 0.5 * (1 - tanh((v(A, VGND) - threshold) / 0.02))
.ends
