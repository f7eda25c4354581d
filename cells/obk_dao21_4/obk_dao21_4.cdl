* obk_dao21_4 footed domino AO21, x4 output

.SUBCKT obk_dao21_4 VPWR VGND VPB VNB A1 A2 B1 CLK Z
* precharge
MPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
* keeper, two equal high-Vt fingers with the gate on Z
MKEEP1 dyn Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MKEEP2 dyn Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* pull-down f = A1&A2 | B1, two fingers of each device
MNA1A dyn A1 x1 VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MNA2A x1 A2 foot VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MNA1B dyn A1 x2 VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MNA2B x2 A2 foot VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MNB1A dyn B1 foot VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MNB1B dyn B1 foot VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* footer, two fingers
MNFOOT1 foot CLK VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MNFOOT2 foot CLK VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
* high-skewed output inverter
MPOUT1 Z dyn VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
MPOUT2 Z dyn VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
MNOUT Z dyn VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
.ENDS
