// obk_fill_2 filler

`celldefine
module obk_fill_2 (VPWR, VGND, VPB, VNB);
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule
`endcelldefine
