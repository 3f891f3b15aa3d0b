// 8-bit ripple adder of the hv library: a mirror cell takes the carry in, even and odd cells
// alternate up the chain, and a carry-skip mux over the upper nibble picks the carry out. A 3-bit
// check adder of fa_mirror_1, fa_static_1 and fa_mirror_2 on bits 0 to 2 repeats the low bits of sum.
// inv_4 drives cout and buf_2 drives check_carry_n.
module adder8 (
    input  [7:0] a,
    input  [7:0] b,
    input        cin,
    output [7:0] sum,
    output       cout,
    output [2:0] check_sum,
    output       check_carry_n
);

    // c1, c3, c5 and c7 are true carries, c2n, c4n, c6n and c8n inverted ones
    wire c1, c2n, c3, c4n, c5, c6n, c7, c8n;

    lifta_hv__fa_mirror_1 bit0 (.A(a[0]), .B(b[0]), .CIN(cin), .SUM(sum[0]), .COUT(c1));
    lifta_hv__fa_even_1 bit1 (.A(a[1]), .B(b[1]), .CIN(c1), .SUM(sum[1]), .COUT_N(c2n));
    lifta_hv__fa_odd_1 bit2 (.A(a[2]), .B(b[2]), .CIN_N(c2n), .SUM(sum[2]), .COUT(c3));
    lifta_hv__fa_even_1 bit3 (.A(a[3]), .B(b[3]), .CIN(c3), .SUM(sum[3]), .COUT_N(c4n));
    lifta_hv__fa_odd_1 bit4 (.A(a[4]), .B(b[4]), .CIN_N(c4n), .SUM(sum[4]), .COUT(c5));
    lifta_hv__fa_even_1 bit5 (.A(a[5]), .B(b[5]), .CIN(c5), .SUM(sum[5]), .COUT_N(c6n));
    lifta_hv__fa_odd_1 bit6 (.A(a[6]), .B(b[6]), .CIN_N(c6n), .SUM(sum[6]), .COUT(c7));
    lifta_hv__fa_even_1 bit7 (.A(a[7]), .B(b[7]), .CIN(c7), .SUM(sum[7]), .COUT_N(c8n));

    // the upper nibble's group propagate: ha_1 sums, two min3_1 with C low as nands and one with C
    // high as a nor. With it asserted the carry skips from bit 4's input, and both carries are inverted.
    wire p4, p5, p6, p7, g4, g5, g6, g7;
    wire high, low, nand45, nand67, group_propagate;
    wire carry_n;

    lifta_hv__tie_1 tie (.HI(high), .LO(low));
    lifta_hv__ha_1 prop4 (.A(a[4]), .B(b[4]), .SUM(p4), .COUT(g4));
    lifta_hv__ha_1 prop5 (.A(a[5]), .B(b[5]), .SUM(p5), .COUT(g5));
    lifta_hv__ha_1 prop6 (.A(a[6]), .B(b[6]), .SUM(p6), .COUT(g6));
    lifta_hv__ha_1 prop7 (.A(a[7]), .B(b[7]), .SUM(p7), .COUT(g7));
    lifta_hv__min3_1 nand_45 (.A(p4), .B(p5), .C(low), .Y(nand45));
    lifta_hv__min3_1 nand_67 (.A(p6), .B(p7), .C(low), .Y(nand67));
    lifta_hv__min3_1 nor_upper (.A(nand45), .B(nand67), .C(high), .Y(group_propagate));

    lifta_hv__mux2_1 skip (.A0(c8n), .A1(c4n), .S(group_propagate), .X(carry_n));
    lifta_hv__inv_4 drive (.A(carry_n), .Y(cout));

    // check adder
    wire check_c1, check_c2, check_c3, check_c3n;

    lifta_hv__fa_mirror_1 check0 (.A(a[0]), .B(b[0]), .CIN(cin), .SUM(check_sum[0]), .COUT(check_c1));
    lifta_hv__fa_static_1 check1 (.A(a[1]), .B(b[1]), .CIN(check_c1), .SUM(check_sum[1]), .COUT(check_c2));
    lifta_hv__fa_mirror_2 check2 (.A(a[2]), .B(b[2]), .CIN(check_c2), .SUM(check_sum[2]), .COUT(check_c3));
    lifta_hv__inv_1 check_invert (.A(check_c3), .Y(check_c3n));
    lifta_hv__buf_2 check_drive (.A(check_c3n), .X(check_carry_n));

endmodule
