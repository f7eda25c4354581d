* obk_dor4_4 footless domino OR4, x4 output

.SUBCKT obk_dor4_4 VPWR VGND VPB VNB A B C D CLK Z
* precharge
MPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
* keeper, two equal high-Vt fingers with the gate on Z
MKEEP1 dyn Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MKEEP2 dyn Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* pull-down f = A | B | C | D, with no footer
MNA dyn A VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MNB dyn B VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MNC dyn C VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MND dyn D VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* high-skewed output inverter
MPOUT1 Z dyn VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
MPOUT2 Z dyn VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
MNOUT Z dyn VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
.ENDS
