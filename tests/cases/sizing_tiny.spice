* obk_tiny, a footed domino AND2 with Magic's diffusion figures, for the sizing tests
.subckt obk_tiny VPWR VGND VPB VNB A B CLK Z
X0 Z dyn VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.31 pd=2.31 as=0.6 ps=4.6 w=2 l=0.15
X1 VPWR dyn Z VPB sky130_fd_pr__pfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15
X2 VGND dyn Z VNB sky130_fd_pr__nfet_01v8 ad=0.155 pd=1.31 as=0.3 ps=2.6 w=1 l=0.15
X3 dyn A x1 VNB sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.155 ps=1.31 w=1 l=0.15
X4 x1 B foot VNB sky130_fd_pr__nfet_01v8 ad=0.155 pd=1.31 as=0.155 ps=1.31 w=1 l=0.15
X5 foot CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.155 pd=1.31 as=0.3 ps=2.6 w=1 l=0.15
X6 dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.31 ps=2.31 w=2 l=0.15
X7 VPWR Z dyn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0651 pd=0.73 as=0.126 ps=1.44 w=0.42 l=0.15
X8 dyn Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
Cw0 dyn VGND 1.2e-16
Cw1 Z dyn 3.5e-16
.ends obk_tiny
