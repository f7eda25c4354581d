// obk_fill_4 filler

`celldefine
module obk_fill_4 (VPWR, VGND, VPB, VNB);
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule
`endcelldefine
