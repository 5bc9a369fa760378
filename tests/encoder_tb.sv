// =============================================================================
// encoder_tb.sv  self-checking bench of the encoder and conversion logic
// =============================================================================
`timescale 1ns / 1ps

module encoder_tb;

    // ---------------------------------------------------------------------------
    // Reference: binary-reflected Gray code of the offset-binary code
    // ---------------------------------------------------------------------------
    function automatic logic [4:0] expected_gray(input logic sign, input int fired);
        logic [4:0] code;
        code = sign ? 5'(16 + fired) : 5'(15 - fired);
        return code ^ (code >> 1);
    endfunction

    function automatic logic [14:0] thermometer(input int fired);
        logic [14:0] word;
        for (int k = 0; k < 15; k++)
            word[k] = (k < fired);
        return word;
    endfunction

    int passed = 0;
    int failed = 0;

    task automatic check(input string what, input logic [4:0] got, input logic [4:0] want);
        if (got === want) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: got %b, expected %b", what, got, want);
        end
    endtask

    task automatic check_bit(input string what, input logic got, input logic want);
        check(what, {4'b0, got}, {4'b0, want});
    endtask

    // ---------------------------------------------------------------------------
    // Encoder alone
    // ---------------------------------------------------------------------------
    logic [14:0] encoder_therm;
    logic        encoder_sign;
    logic [4:0]  encoder_gray;

    kisfad_encoder encoder_alone (
        .therm (encoder_therm),
        .sign  (encoder_sign),
        .gray  (encoder_gray)
    );

    task automatic test_encoder;
        logic [14:0] word;
        for (int s = 0; s < 2; s++) begin
            encoder_sign = s[0];

            // every thermometer code
            for (int fired = 0; fired <= 15; fired++) begin
                encoder_therm = thermometer(fired);
                #1;
                check($sformatf("thermometer m=%0d sign=%0d", fired, s),
                      encoder_gray, expected_gray(s[0], fired));
            end

            // Single bubble at comparators k and k+1 (1-based). Both orders
            // hold k ones, so both must give the code of m = k.
            for (int k = 1; k <= 14; k++) begin
                word = thermometer(k - 1);
                word[k-1] = 1'b1;
                word[k]   = 1'b0;
                encoder_therm = word;
                #1;
                check($sformatf("bubble 10 at k=%0d sign=%0d", k, s),
                      encoder_gray, expected_gray(s[0], k));
                word[k-1] = 1'b0;
                word[k]   = 1'b1;
                encoder_therm = word;
                #1;
                check($sformatf("bubble 01 at k=%0d sign=%0d", k, s),
                      encoder_gray, expected_gray(s[0], k));
            end
        end
    endtask

    // ---------------------------------------------------------------------------
    // Whole conversion logic
    // ---------------------------------------------------------------------------
    localparam real PERIOD = 5.0;
    localparam real DELAY  = 1.0;

    logic        clk = 1'b0;
    logic        en = 1'b0;
    logic        rst_n;
    logic        phi_f = 1'b0;
    logic        sign_q = 1'b0;
    logic [14:0] therm = '0;
    logic [4:0]  gray;
    logic        clk_gated;
    logic        awake;

    kisfad_convert dut (
        .clk       (clk),
        .en        (en),
        .rst_n     (rst_n),
        .phi_f     (phi_f),
        .sign_q    (sign_q),
        .therm     (therm),
        .gray      (gray),
        .clk_gated (clk_gated),
        .awake     (awake)
    );

    always #(PERIOD / 2) clk = ~clk;

    // flash strobe as the clock generator makes it
    always @(clk_gated or awake) begin
        if (!awake)
            phi_f <= 1'b0;
        else
            phi_f <= #(DELAY) ~clk_gated & awake;
    end

    // gated clock must never give a short pulse
    realtime gated_rise = 0;
    int      runt_pulses = 0;
    always @(posedge clk_gated) gated_rise = $realtime;
    always @(negedge clk_gated)
        if (rst_n && ($realtime - gated_rise) < PERIOD / 2 - 0.01) runt_pulses++;

    int clk_edges = 0;
    always @(posedge clk) clk_edges++;

    // Conversion of one sample: the sign settles in hold, the flash after
    // its strobe, and the code must appear on the next falling edge.
    task automatic convert_sample(input logic sign, input int fired);
        @(posedge clk_gated);
        #1.5 sign_q = sign;
        @(posedge phi_f);
        #0.5 therm = thermometer(fired);
        sign_q = ~sign;
        @(negedge clk_gated);
        #0.1;
        check($sformatf("converted m=%0d sign=%0d", fired, sign), gray, expected_gray(sign, fired));
    endtask

    task automatic test_convert;
        int edges_before;
        int wake_edges;
        logic [4:0] held;

        // reset
        #7 check_bit("awake in reset", awake, 1'b0);
        check_bit("clk_gated in reset", clk_gated, 1'b0);
        check("gray in reset", gray, 5'b0);
        #3.3 rst_n = 1'b1;

        // asleep, clock running
        repeat (4) begin
            @(posedge clk);
            #1 check_bit("clk_gated asleep", clk_gated, 1'b0);
        end

        // wake
        #0.7 en = 1'b1;
        edges_before = clk_edges;
        @(posedge awake);
        wake_edges = clk_edges - edges_before;
        if (wake_edges == 2 || wake_edges == 3)
            passed++;
        else begin
            failed++;
            $display("FAIL awake after %0d clk edges", wake_edges);
        end
        #1 check_bit("clk_gated on the waking edge", clk_gated, 1'b0);

        // conversions
        convert_sample(1'b1, 0);
        convert_sample(1'b0, 0);
        convert_sample(1'b1, 15);
        convert_sample(1'b0, 7);
        convert_sample(1'b1, 8);

        // gray holds between falling edges
        @(posedge clk_gated);
        held = gray;
        therm = thermometer(3);
        #0.2 check("gray between falling edges", gray, held);

        // sleep again
        @(posedge clk);
        #0.3 en = 1'b0;
        @(negedge awake);
        @(negedge clk);
        repeat (4) begin
            @(posedge clk);
            #1 check_bit("clk_gated asleep again", clk_gated, 1'b0);
        end
        check_bit("phi_f asleep", phi_f, 1'b0);

        if (runt_pulses == 0)
            passed++;
        else begin
            failed++;
            $display("FAIL %0d short pulses on clk_gated", runt_pulses);
        end
    endtask

    // ---------------------------------------------------------------------------
    // Run
    // ---------------------------------------------------------------------------
    initial begin
        rst_n = 1'b0;
        test_encoder();
        test_convert();
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "encoder bench failed");
        $finish;
    end

endmodule
