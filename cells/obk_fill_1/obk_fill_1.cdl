* obk_fill_1 filler

.SUBCKT obk_fill_1 VGND VNB VPB VPWR
.ENDS
