* obk_tap well and substrate tie

.SUBCKT obk_tap VGND VPWR
.ENDS
