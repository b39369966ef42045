// Logic testbench and reset test

`timescale 1ps / 1ps

module logic_tb;

    localparam int REF_HALF_PS      = 147_493;
    localparam int REF_PERIOD_PS    = 2 * REF_HALF_PS;
    localparam int FIRST_FALL_PS    = 10_000;
    localparam int RESET_DELAY_PS   = 10_000;
    localparam int LAUNCH_DELAY_PS  = 150;
    localparam int GATE_DELAY_PS    = 50;
    localparam int COMPARE_DELAY_PS = 20_000;
    localparam int CASE_PERIODS     = 26;
    localparam int TRIALS           = 7;
    localparam int MAX_CASES        = 1024;
    localparam int LISTED_FAILURES  = 20;
    localparam logic [6:0] CLEARED_COUNT = 7'd1;

    // Hold reset low from time zero with no edge, as d_cosim does, so that
    // the first falling reference edge is what applies it.
    logic        rst_n = 1'b0;
    logic        ref_clk;
    logic        pclk;
    logic        comp_q;
    logic        launch_q;
    wire         hold;
    wire  [16:0] out;

    wire [6:0] code            = out[16:10];
    wire       half            = out[9];
    wire       hold_request    = out[8];
    wire       release_request = out[7];
    wire       comp_clk        = out[1];
    wire       done            = out[0];

    meridian_logic dut (
        .in  ({rst_n, ref_clk, pclk, comp_q, hold}),
        .out (out)
    );

    logic [127:0] tables [0:MAX_CASES-1];
    logic [6:0]   expected [0:MAX_CASES-1];
    int           dco_period_ps [0:127];
    int           case_count;
    logic [127:0] table_bits;

    int          index;
    int          failures;
    bit          active;
    int          releases;
    int          falls;
    longint      first_release_ps;
    longint      last_release_ps;
    bit          decided;
    longint      decided_ps;
    longint      smallest_margin_ps;
    bit          watching;
    logic [16:0] unknown_bits;

    // Drive the reference clock
    initial begin
        #FIRST_FALL_PS;
        forever begin
            ref_clk = 1'b0;
            #REF_HALF_PS ref_clk = 1'b1;
            #REF_HALF_PS;
        end
    end

    // Model the launch flop and the HOLD gate
    always @(posedge ref_clk) launch_q <= #LAUNCH_DELAY_PS release_request;
    assign #GATE_DELAY_PS hold = hold_request & ~launch_q;

    // Start the prescaler one to two DCO periods after HOLD falls
    always @(negedge hold) begin : prescaler
        int period;
        if (hold === 1'b0 && !$isunknown(code)) begin
            period = dco_period_ps[code];
            #(period + $urandom_range(period));
            forever begin
                pclk = 1'b1;
                #(2 * period) pclk = 1'b0;
                #(2 * period);
            end
        end
    end

    // Stop it low while HOLD is high
    always @(hold) begin
        if (hold !== 1'b0) begin
            disable prescaler;
            pclk = hold === 1'b1 ? 1'b0 : 1'bx;
        end
    end

    // Answer from the case's table at the trial code
    always @(posedge comp_clk) begin
        if (comp_clk === 1'b1) begin
            comp_q <= #COMPARE_DELAY_PS table_bits[code];
            decided    = 1'b1;
            decided_ps = $time + COMPARE_DELAY_PS;
        end
    end

    // Count a failure and list the first few
    task automatic fail(input string text);
        failures++;
        if (failures <= LISTED_FAILURES)
            $display("FAIL case %0d: %s", index, text);
    endtask

    // Check each release
    always @(negedge hold) begin
        if (active && hold === 1'b0) begin
            releases++;
            if (releases == 1 && $time != first_release_ps)
                fail($sformatf("first release at %0d ps, expected at %0d ps", $time,
                               first_release_ps));
            if (releases > 1 && $time - last_release_ps != 3 * REF_PERIOD_PS)
                fail($sformatf("release %0d came %0d ps after the previous one, not 3T (%0d ps)",
                               releases, $time - last_release_ps, 3 * REF_PERIOD_PS));
            if (dut.divider.count !== CLEARED_COUNT || dut.divider.running !== 1'b0)
                fail($sformatf("count %b running %b at release %0d, not cleared",
                               dut.divider.count, dut.divider.running, releases));
            if (done !== 1'b0 || half !== 1'b0)
                fail($sformatf("DONE %b HALF %b at release %0d", done, half, releases));
            last_release_ps = $time;
            falls   = 0;
            decided = 1'b0;
        end
    end

    // Check that the comparator has settled before the SAR reads it at 5T/2
    always @(negedge ref_clk) begin
        if (active && releases > 0) begin
            falls++;
            if (falls == 3) begin
                if (!decided)
                    fail($sformatf("no comparator decision before the read of trial %0d",
                                   releases));
                else if (decided_ps > $time)
                    fail($sformatf("comparator settles %0d ps after the read of trial %0d",
                                   decided_ps - $time, releases));
                else if ($time - decided_ps < smallest_margin_ps)
                    smallest_margin_ps = $time - decided_ps;
            end
        end
    end

    // Check that DONE and HALF rise at the last read
    always @(posedge done) begin
        if (active && (releases != TRIALS || falls != 3))
            fail($sformatf("DONE rose after %0d releases, %0d falls into the trial", releases,
                           falls));
    end

    always @(posedge half) begin
        if (active && (releases != TRIALS || falls != 3))
            fail($sformatf("HALF rose after %0d releases, %0d falls into the trial", releases,
                           falls));
    end

    // Collect unknown outputs
    always @(ref_clk or pclk) begin
        if (watching)
            for (int bit_index = 0; bit_index < 17; bit_index++)
                if ($isunknown(out[bit_index]))
                    unknown_bits[bit_index] = 1'b1;
    end

    // Name an output bit
    function automatic string output_name(input int bit_index);
        case (bit_index)
            16, 15, 14, 13, 12, 11, 10: return $sformatf("code[%0d]", bit_index - 10);
            9: return "half";
            8: return "hold_request";
            7: return "release_request";
            6: return "pd_en";
            5: return "ctrl";
            4: return "sel_a";
            3: return "sel_b";
            2: return "div_d";
            1: return "comp_clk";
            default: return "done";
        endcase
    endfunction

    // Read the cases and the DCO period at each code
    task automatic read_cases();
        string path;
        int    file;
        int    period;

        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "no +cases=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        if ($fscanf(file, "%d\n", case_count) != 1 || case_count < 1 || case_count > MAX_CASES)
            $fatal(1, "%s: bad case count", path);
        for (int row = 0; row < case_count; row++)
            if ($fscanf(file, "%d %b\n", expected[row], tables[row]) != 2)
                $fatal(1, "%s: case %0d is unreadable", path, row);
        $fclose(file);

        if (!$value$plusargs("periods=%s", path))
            $fatal(1, "no +periods=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        for (int row = 0; row < 128; row++)
            if ($fscanf(file, "%d\n", period) != 1 || period <= 0)
                $fatal(1, "%s: period %0d is unreadable", path, row);
            else
                dco_period_ps[row] = period;
        $fclose(file);
    endtask

    // Hold reset over one falling and one rising edge, and release it 10 ns
    // after the rising edge
    task automatic reset_and_release();
        longint rising_ps;
        @(negedge ref_clk);
        @(posedge ref_clk);
        rising_ps = $time;
        #RESET_DELAY_PS rst_n = 1'b1;
        first_release_ps = rising_ps + 2 * REF_PERIOD_PS + LAUNCH_DELAY_PS + GATE_DELAY_PS;
    endtask

    // Reset, run one search and check its end
    task automatic run_case();
        table_bits = tables[index];
        if (index > 0) begin
            @(posedge ref_clk);
            #RESET_DELAY_PS rst_n = 1'b0;
        end
        reset_and_release();
        releases = 0;
        falls    = 0;
        decided  = 1'b0;
        active   = 1'b1;

        #(CASE_PERIODS * REF_PERIOD_PS);
        active = 1'b0;
        if (code !== expected[index])
            fail($sformatf("final code %0d, expected %0d", code, expected[index]));
        if (done !== 1'b1 || half !== 1'b1)
            fail($sformatf("DONE %b HALF %b at the end", done, half));
        if (hold !== 1'b1)
            fail($sformatf("HOLD %b at the end", hold));
        if (releases != TRIALS)
            fail($sformatf("%0d releases, expected %0d", releases, TRIALS));
    endtask

    // Run every case
    task automatic bench();
        failures           = 0;
        smallest_margin_ps = REF_PERIOD_PS;
        $display("running %0d cases", case_count);
        for (index = 0; index < case_count; index++) begin
            run_case();
            if ((index + 1) % 50 == 0 || index + 1 == case_count)
                $display("case %0d of %0d done, %0d failures so far", index + 1, case_count,
                         failures);
        end
        if (failures > LISTED_FAILURES)
            $display("%0d more failures not listed", failures - LISTED_FAILURES);
        $display("smallest comparator margin before the read: %0.1f ns",
                 smallest_margin_ps / 1000.0);
        $display("failures = %0d", failures);
    endtask

    // Watch the outputs from reset release through the first case's search. Every
    // node but the reset and the reference clock starts unknown.
    task automatic reset_test();
        int unknown_count;
        index        = 0;
        table_bits   = tables[0];
        unknown_bits = '0;
        reset_and_release();
        $display("reset released at %0.3f ns", $time / 1000.0);
        watching = 1'b1;
        #1;
        for (int bit_index = 0; bit_index < 17; bit_index++)
            if ($isunknown(out[bit_index]))
                unknown_bits[bit_index] = 1'b1;
        #(CASE_PERIODS * REF_PERIOD_PS);
        watching = 1'b0;

        unknown_count = 0;
        for (int bit_index = 16; bit_index >= 0; bit_index--)
            if (unknown_bits[bit_index]) begin
                unknown_count++;
                $display("out[%0d] (%s) was unknown after reset", bit_index,
                         output_name(bit_index));
            end
        $display("final code %0d, DONE %b", code, done);
        $display("unknown_outputs = %0d", unknown_count);
    endtask

    initial begin
        read_cases();
        if ($test$plusargs("reset"))
            reset_test();
        else
            bench();
        $finish(0);
    end

endmodule
