// Domino carry block

module obk_carry4 (CLK, a, b, cin, carry, any_carry);
    input CLK;
    input [3:0] a;
    input [3:0] b;
    input cin;
    output [4:1] carry;
    output any_carry;

    wire [3:0] term;

    // ripple the carry through the majority cells
    obk_dmaj3_4 maj0 (.A(a[0]), .B(b[0]), .C(cin), .CLK(CLK), .Z(carry[1]));
    obk_dmaj3_4 maj1 (.A(a[1]), .B(b[1]), .C(carry[1]), .CLK(CLK), .Z(carry[2]));
    obk_dmaj3_4 maj2 (.A(a[2]), .B(b[2]), .C(carry[2]), .CLK(CLK), .Z(carry[3]));
    obk_dmaj3_4 maj3 (.A(a[3]), .B(b[3]), .C(carry[3]), .CLK(CLK), .Z(carry[4]));

    // generate or incoming carry of each bit
    obk_dao21_4 term0 (.A1(a[0]), .A2(b[0]), .B1(cin), .CLK(CLK), .Z(term[0]));
    obk_dao21_4 term1 (.A1(a[1]), .A2(b[1]), .B1(carry[1]), .CLK(CLK), .Z(term[1]));
    obk_dao21_4 term2 (.A1(a[2]), .A2(b[2]), .B1(carry[2]), .CLK(CLK), .Z(term[2]));
    obk_dao21_4 term3 (.A1(a[3]), .A2(b[3]), .B1(carry[3]), .CLK(CLK), .Z(term[3]));

    // Only domino outputs drive the footless OR, so its inputs are low while CLK is low.
    obk_dor4_4 zero (.A(term[0]), .B(term[1]), .C(term[2]), .D(term[3]), .CLK(CLK), .Z(any_carry));
endmodule
