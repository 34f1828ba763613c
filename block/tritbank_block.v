// Four trit register slices and a simple ternary inverter, structural, for place and route.

module tritbank_block (
    input  wire       clk,
    input  wire       sleep,
    input  wire       sleep_b,
    input  wire [2:0] trit_in,   // trits of slices 0 to 2
    input  wire       trit_neg,  // trit of slice 3, through tsti_1
    output wire [3:0] q          // stored trits, from tdrv_1
);

    wire       trit_inverted;
    wire [3:0] p_bit;
    wire [3:0] n_bit;
    wire [3:0] p_stored;
    wire [3:0] n_stored;

    // TERNARY INVERTER
    tsti_1 invert (.A(trit_neg), .SLEEP(sleep), .SLEEP_B(sleep_b), .Y(trit_inverted));

    // SLICES
    tpti_1 decode_p0 (.A(trit_in[0]), .SLEEP(sleep), .Y(p_bit[0]));
    tnti_1 decode_n0 (.A(trit_in[0]), .SLEEP_B(sleep_b), .Y(n_bit[0]));
    tdff2_1 store0 (.CLK(clk), .D0(p_bit[0]), .D1(n_bit[0]), .Q0(p_stored[0]), .Q1(n_stored[0]));
    tdrv_1 drive0 (.P(p_stored[0]), .N(n_stored[0]), .Y(q[0]));

    tpti_1 decode_p1 (.A(trit_in[1]), .SLEEP(sleep), .Y(p_bit[1]));
    tnti_1 decode_n1 (.A(trit_in[1]), .SLEEP_B(sleep_b), .Y(n_bit[1]));
    tdff2_1 store1 (.CLK(clk), .D0(p_bit[1]), .D1(n_bit[1]), .Q0(p_stored[1]), .Q1(n_stored[1]));
    tdrv_1 drive1 (.P(p_stored[1]), .N(n_stored[1]), .Y(q[1]));

    tpti_1 decode_p2 (.A(trit_in[2]), .SLEEP(sleep), .Y(p_bit[2]));
    tnti_1 decode_n2 (.A(trit_in[2]), .SLEEP_B(sleep_b), .Y(n_bit[2]));
    tdff2_1 store2 (.CLK(clk), .D0(p_bit[2]), .D1(n_bit[2]), .Q0(p_stored[2]), .Q1(n_stored[2]));
    tdrv_1 drive2 (.P(p_stored[2]), .N(n_stored[2]), .Y(q[2]));

    tpti_1 decode_p3 (.A(trit_inverted), .SLEEP(sleep), .Y(p_bit[3]));
    tnti_1 decode_n3 (.A(trit_inverted), .SLEEP_B(sleep_b), .Y(n_bit[3]));
    tdff2_1 store3 (.CLK(clk), .D0(p_bit[3]), .D1(n_bit[3]), .Q0(p_stored[3]), .Q1(n_stored[3]));
    tdrv_1 drive3 (.P(p_stored[3]), .N(n_stored[3]), .Y(q[3]));

endmodule
