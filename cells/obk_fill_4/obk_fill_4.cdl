* obk_fill_4 filler

.SUBCKT obk_fill_4 VGND VNB VPB VPWR
.ENDS
