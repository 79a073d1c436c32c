// 16-bit shift register from the central cells

`default_nettype none

module shift16_noload (
    input  wire        clk,
    input  wire        sin,
    input  wire        set_n,
    input  wire        clear_n,
    output wire [15:0] q,
    output wire        hi,
    output wire        lo
);
    wire [1:0] clk_b;
    wire       set_p;
    wire [1:0] set_b;
    wire [1:0] clear_b;
    wire [15:0] d;
    wire [15:0] q_n;

    // clock, one buffer for each half of the register
    (* keep *) folsa_buf_2 u_clk_buf0 (.A(clk), .X(clk_b[0]));
    (* keep *) folsa_buf_2 u_clk_buf1 (.A(clk), .X(clk_b[1]));

    // set through two inverting stages, clear through buffers
    (* keep *) folsa_inv_1 u_set_inv (.A(set_n), .Y(set_p));
    (* keep *) folsa_inv_1 u_set_inv0 (.A(set_p), .Y(set_b[0]));
    (* keep *) folsa_inv_1 u_set_inv1 (.A(set_p), .Y(set_b[1]));
    (* keep *) folsa_buf_2 u_clear_buf0 (.A(clear_n), .X(clear_b[0]));
    (* keep *) folsa_buf_2 u_clear_buf1 (.A(clear_n), .X(clear_b[1]));

    // constant outputs
    (* keep *) folsa_conb_1 u_tie (.HI(hi), .LO(lo));

    assign d = {q[14:0], sin};

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin : bits
            (* keep *) folsa_dfbbp_tg_1 u_reg (
                .D(d[bit_index]),
                .CLK(clk_b[bit_index / 8]),
                .SET_B(set_b[bit_index / 8]),
                .RESET_B(clear_b[bit_index / 8]),
                .Q(q[bit_index]),
                .Q_N(q_n[bit_index])
            );
        end
    endgenerate
endmodule

`default_nettype wire
