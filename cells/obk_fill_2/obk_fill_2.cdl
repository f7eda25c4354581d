* obk_fill_2 filler

.SUBCKT obk_fill_2 VGND VNB VPB VPWR
.ENDS
