// Coarse SAR controller

module sar (
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic       dco_slow,
    output logic       hold,
    output logic [6:0] code,
    output logic       half,
    output logic       done
);

    logic       ready;
    logic       start_toggle;
    logic       stop_toggle;
    logic [1:0] falls;
    logic [6:0] trial_bit;

    // Trial window: open from a start toggle until the matching stop toggle
    assign hold = (start_toggle == stop_toggle);

    // Release on a rising reference edge, after one idle period for the DCO and VR.
    // HOLD is read here as a level that only the falling-edge process changes.
    /* verilator lint_off SYNCASYNCNET */
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ready        <= 1'b0;
            start_toggle <= 1'b0;
        end else if (!ready) begin
            ready <= 1'b1;
        end else if (hold && !done) begin
            start_toggle <= ~start_toggle;
        end
    end
    /* verilator lint_on SYNCASYNCNET */

    // Decide on the third falling edge of a trial (5T/2) and stage the next bit
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            stop_toggle <= 1'b0;
            falls       <= 2'd0;
            trial_bit   <= 7'b1000000;
            code        <= 7'b1000000;
            half        <= 1'b0;
            done        <= 1'b0;
        end else if (!hold) begin
            if (falls == 2'd2) begin
                falls       <= 2'd0;
                stop_toggle <= ~stop_toggle;
                trial_bit   <= trial_bit >> 1;

                // Keep the bit while the DCO runs fast, then try the next one
                if (dco_slow)
                    code <= (code & ~trial_bit) | (trial_bit >> 1);
                else
                    code <= code | (trial_bit >> 1);

                if (trial_bit[0]) begin
                    done <= 1'b1;
                    half <= 1'b1;
                end
            end else begin
                falls <= falls + 2'd1;
            end
        end
    end

endmodule
