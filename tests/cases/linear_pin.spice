* ------------------------------------------------------------------------------------------
* linear_pin.spice - a pin that is a plain 2 fF capacitor
* ------------------------------------------------------------------------------------------
.subckt linear_pin A VGND VNB VPB VPWR Y
c_pin A VGND 2f
r_out Y VGND 1k
.ends
