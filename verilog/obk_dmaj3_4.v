// obk_dmaj3_4 footed domino majority

`timescale 1ns / 1ps

`celldefine
module obk_dmaj3_4 (Z, A, B, C, CLK, VPWR, VGND, VPB, VNB);
    output Z;
    input A;
    input B;
    input C;
    input CLK;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    assign Z = CLK & ((A & B) | (B & C) | (A & C));

    // delays are placeholders until obkeep char writes them from Liberty
    specify
        (CLK => Z) = (0.0, 0.0);
        (A => Z) = (0.0, 0.0);
        (B => Z) = (0.0, 0.0);
        (C => Z) = (0.0, 0.0);
    endspecify
endmodule
`endcelldefine
