// Calibration logic top for d_cosim

module meridian_logic (
    input  logic [4:0]  in,
    output logic [16:0] out
);

    logic       rst_n, ref_clk, pclk, comp_q, hold;
    logic       hold_request, release_request, half, done;
    logic [6:0] code;
    logic       div_d, ctrl, sel_a, sel_b, pd_en, comp_clk;

    // Unpack the single input vector; HOLD comes back from the launch flop
    assign {rst_n, ref_clk, pclk, comp_q, hold} = in;

    // Comparator output high means the DIV period is short: the DCO is fast
    sar sar_core (
        .rst_n           (rst_n),
        .ref_clk         (ref_clk),
        .dco_slow        (~comp_q),
        .hold_request    (hold_request),
        .release_request (release_request),
        .code            (code),
        .half            (half),
        .done            (done)
    );

    counter divider (
        .pclk     (pclk),
        .hold     (hold),
        .div_d    (div_d),
        .ctrl     (ctrl),
        .sel_a    (sel_a),
        .sel_b    (sel_b),
        .pd_en    (pd_en),
        .comp_clk (comp_clk)
    );

    // Pack the single output vector
    assign out = {code, half, hold_request, release_request, pd_en, ctrl, sel_a, sel_b, div_d,
                  comp_clk, done};

endmodule
