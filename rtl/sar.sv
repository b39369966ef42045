// Coarse SAR controller

module sar (
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic       dco_slow,
    output logic       hold_request,
    output logic       release_request,
    output logic [6:0] code,
    output logic       half,
    output logic       done
);

    logic       ready;
    logic [1:0] falls;
    logic [6:0] trial_bit;

    // Every change is made on a falling reference edge. The launch flop outside
    // the logic samples release_request on the rising edge half a period later
    // and lowers HOLD there; HOLD rises with hold_request.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ready           <= 1'b0;
            falls           <= 2'd0;
            hold_request    <= 1'b1;
            release_request <= 1'b0;
            trial_bit       <= 7'b1000000;
            code            <= 7'b1000000;
            half            <= 1'b0;
            done            <= 1'b0;
        end else if (!ready) begin
            // one idle period for the DCO and VR
            ready <= 1'b1;
        end else if (!done) begin
            case (falls)
                2'd0: begin
                    if (release_request) begin
                        // half a period after the release
                        release_request <= 1'b0;
                        hold_request    <= 1'b0;
                        falls           <= 2'd1;
                    end else begin
                        // first request, after the idle period
                        release_request <= 1'b1;
                    end
                end
                2'd1: falls <= 2'd2;
                default: begin
                    // 5T/2: store the decision, stage the next bit, request the next release
                    falls        <= 2'd0;
                    hold_request <= 1'b1;
                    trial_bit    <= trial_bit >> 1;

                    // Keep the bit while the DCO runs fast, then try the next one
                    if (dco_slow)
                        code <= (code & ~trial_bit) | (trial_bit >> 1);
                    else
                        code <= code | (trial_bit >> 1);

                    if (trial_bit[0]) begin
                        done <= 1'b1;
                        half <= 1'b1;
                    end else begin
                        release_request <= 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
