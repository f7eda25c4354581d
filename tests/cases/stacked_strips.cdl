* stacked_strips: two nfet strips, one above the other, with A in both and a high-Vt pfet keeper

.SUBCKT stacked_strips VPWR VGND VPB VNB A B Z
MNA1 Z A VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MNA2 Z A VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MNB Z B VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MP Z A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MKEEP Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS
