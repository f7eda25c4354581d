* obk_dao21_4 footed domino AO21, x4 output

.SUBCKT obk_dao21_4 VPWR VGND VPB VNB A1 A2 B1 CLK Z
* precharge
MPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
* keeper, two equal high-Vt fingers with the gate on Z
MKEEP1 dyn Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MKEEP2 dyn Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* pull-down f = A1&A2 | B1
MNA1 dyn A1 x1 VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MNA2 x1 A2 foot VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MNB1 dyn B1 foot VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* footer
MNFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* high-skewed output inverter
MPOUT1 Z dyn VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
MPOUT2 Z dyn VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
MNOUT Z dyn VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
.ENDS
