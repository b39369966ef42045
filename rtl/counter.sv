// Divide-by-32 counter and trial timing

module counter (
    input  logic pclk,
    input  logic hold,
    output logic div_d,
    output logic ctrl,
    output logic sel_a,
    output logic sel_b,
    output logic pd_en,
    output logic comp_clk
);

    // First count after the synchronised release. DIV_D falls after the 16th
    // prescaler edge and is retimed on the falling edge that follows, which
    // is T/2 after release less the prescaler's start-up delay.
    localparam logic [6:0] PRESET = 7'd1;

    logic       running;
    logic [6:0] count;
    logic [6:0] next_count;

    assign next_count = running ? count + 7'd1 : count;

    // Asynchronous clear by HOLD, release synchronised to the prescaler clock
    always_ff @(posedge pclk or posedge hold) begin
        if (hold) begin
            running <= 1'b0;
            count   <= PRESET;
        end else begin
            running <= 1'b1;
            count   <= next_count;
        end
    end

    // Divided clock, high for the first half period after release
    assign div_d = ~count[4];

    // Quarter-period controls, each changing while REF and DIV are quiet.
    // The first period integrates on VA and the second on VB. Both selects
    // are low for two counts around the exchange and before the comparison,
    // so the pump's shared node parks on the dump node in between.
    always_ff @(posedge pclk or posedge hold) begin
        if (hold) begin
            ctrl     <= 1'b0;
            sel_a    <= 1'b0;
            sel_b    <= 1'b0;
            pd_en    <= 1'b0;
            comp_clk <= 1'b0;
        end else begin
            ctrl     <= (next_count >= 7'd8  && next_count < 7'd24) ||
                        (next_count >= 7'd40 && next_count < 7'd56);
            sel_a    <= (next_count >= 7'd8  && next_count < 7'd39);
            sel_b    <= (next_count >= 7'd41 && next_count < 7'd71);
            pd_en    <= (next_count >= 7'd9  && next_count < 7'd72);
            comp_clk <= (next_count >= 7'd73);
        end
    end

endmodule
