* obk_inv_lc static inverter for the lclayout front end

.SUBCKT obk_inv_lc VPWR VGND VPB VNB A Z
MP Z A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MN Z A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ENDS
