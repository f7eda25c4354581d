// obk_tap well and substrate tie

`celldefine
module obk_tap (VPWR, VGND);
    inout VPWR;
    inout VGND;
endmodule
`endcelldefine
