* sky130_fd_sc_hd__nand2_1 in the form Magic extracts, hand-written for the receiver tests
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27
+ as=0.26 ps=2.52 w=1 l=0.15
X2 VGND B a_113_47 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.06825 ps=0.86 w=0.65 l=0.15
X3 a_113_47 A Y VNB sky130_fd_pr__nfet_01v8 ad=0.06825 pd=0.86 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A B 7.5e-17
Cw1 A Y 9.25e-17
Cw2 A VGND 1.3e-17
Cw3 B a_113_47 6.4e-18
Cw4 Y VPWR 2.1e-17
Cw5 a_113_47 Y 4.5e-18
.ends
