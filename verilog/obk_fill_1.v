// obk_fill_1 filler

`celldefine
module obk_fill_1 (VPWR, VGND, VPB, VNB);
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule
`endcelldefine
