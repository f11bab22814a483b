* ------------------------------------------------------------------------------------------
* filtered_inverter.spice - comparator behind an RC, so H falls with W
* ------------------------------------------------------------------------------------------

* The ideal inverter's comparator seen through 1 kohm and 20 fF (20 ps), so that a
* narrower glitch needs a greater height and neighbouring points give unequal heights
.param threshold = 0.9

.subckt filtered_inv A VGND VNB VPB VPWR Y
r_in A n 1k
c_in n VGND 20f
b_out Y VGND v = v(VPWR, VGND) * 0.5 * (1 - tanh((v(n, VGND) - threshold) / 1e-4))
.ends
