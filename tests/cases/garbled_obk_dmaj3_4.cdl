* obk_dmaj3_4 with a transistor line cut short

.SUBCKT obk_dmaj3_4 VPWR VGND VPB VNB A B C CLK Z
MPRE dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0
MKEEP1 dyn Z VPWR
.ENDS
