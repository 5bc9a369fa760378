// =============================================================================
// logic_tb.sv  self-checking bench of the logic on the core model
// =============================================================================
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD       = 5.0;
    localparam real LSB          = 0.03125;
    localparam int  SEARCH_LIMIT = 16 * 6 * 82 + 400;
    localparam int  WAKE_PERIODS = 9;
    localparam real STEP_MV      = 6.0;

    int failures        = 0;
    int checks          = 0;
    int unknown_outputs = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s (at %0t)", what, $realtime);
    endtask

    task automatic check(input bit good, input string what);
        checks++;
        if (!good)
            fail(what);
    endtask

    // -------------------------------------------------------------------------
    // Converter on the core model
    // -------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       rst_n;
    logic       cal_start = 1'b0;
    logic [3:0] trim_index = '0;
    logic [4:0] trim_data = '0;
    logic       trim_write = 1'b0;
    real        signal = 0.0;
    real        calibration = 0.0;
    logic [4:0] gray;
    logic       ready;
    logic [3:0] cal_sel;
    logic [4:0] trim_q;
    logic       trim_miss;

    kisfad_model dut (.*);

    always #(PERIOD / 2) clk = ~clk;
    always @(cal_sel) calibration = cal_sel * LSB;

    string synthetic;
    string measured;

    // -------------------------------------------------------------------------
    // Watches over every run
    // -------------------------------------------------------------------------
    // No flash strobe on a ladder that is off (R21), and no short pulse on
    // the gated clock.
    int      strobes_without_ladder = 0;
    int      runt_pulses = 0;
    realtime gated_rise = 0;

    always @(posedge dut.phi_f)
        if (!dut.ladder_on) strobes_without_ladder++;
    always @(posedge dut.clk_gated) gated_rise = $realtime;
    always @(negedge dut.clk_gated)
        if (rst_n && ($realtime - gated_rise) < PERIOD / 2 - 0.01) runt_pulses++;

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------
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

    task automatic periods(input int count);
        repeat (count) @(posedge clk);
    endtask

    // codes and miss flags through the trim port
    logic [4:0]  codes [16];
    logic [15:0] misses;

    task automatic read_codes();
        for (int index = 0; index < 16; index++) begin
            trim_index = 4'(index);
            #0.5;
            codes[index]  = trim_q;
            misses[index] = trim_miss;
        end
        trim_index = '0;
    endtask

    task automatic start_search();
        @(posedge clk);
        cal_start <= 1'b1;
        @(posedge clk);
        cal_start <= 1'b0;
    endtask

    // the search is over when the input is back on the signal
    task automatic finish_search(input string what);
        int count;
        count = 0;
        while (!dut.cal && count < 8) begin
            @(posedge clk);
            count++;
        end
        check(dut.cal, {what, ": the search starts"});
        count = 0;
        while (dut.cal && count < SEARCH_LIMIT) begin
            @(posedge clk);
            count++;
        end
        check(!dut.cal, {what, ": the search ends"});
    endtask

    task automatic wake_up();
        en = 1'b1;
        periods(4);
    endtask

    task automatic reset_all();
        rst_n = 1'b0;
        en    = 1'b0;
        periods(2);
        rst_n = 1'b1;
        periods(1);
    endtask

    // -------------------------------------------------------------------------
    // Thresholds placed around the calibration levels
    // -------------------------------------------------------------------------
    // Comparator k's threshold falls STEP_MV a code; its level lies the share
    // of a step below the threshold of code target[k]. A share past 1 at
    // target 31, or below 0 at target 0, puts the level beyond the trim's
    // reach.
    int  target [16];
    real share  [16];

    task automatic place_thresholds();
        real level;
        for (int comparator = 0; comparator < 16; comparator++) begin
            level = dut.core.placed_level(comparator);
            for (int code = 0; code < 32; code++)
                dut.core.set_threshold(comparator, code,
                    level + (share[comparator] + target[comparator] - code) * STEP_MV);
            dut.core.set_offset(comparator, 0.0);
        end
    endtask

    task automatic plan(input real first_share, input int seed);
        for (int comparator = 0; comparator < 16; comparator++) begin
            target[comparator] = (seed + 7 * comparator) % 31;
            case ((comparator + seed) % 3)
                0:       share[comparator] = 0.25;
                1:       share[comparator] = 0.5;
                default: share[comparator] = 0.75;
            endcase
        end
        share[0] = first_share;
    endtask

    // A noiseless count is 0 or 64, so the sixth trial ties and keeps the
    // lower code. With noise of a quarter step the level a quarter step from
    // one threshold counts about 10 of 64 there and 64 at the other code, so
    // the nearer code wins; a level halfway may end on either.
    function automatic bit result_fits(input int comparator, input int code, input bit noisy);
        if (share[comparator] > 1.0)
            return code == 31;
        if (share[comparator] < 0.0)
            return code == 0;
        if (!noisy || share[comparator] == 0.25)
            return code == target[comparator];
        if (share[comparator] == 0.75)
            return code == target[comparator] + 1;
        return code == target[comparator] || code == target[comparator] + 1;
    endfunction

    task automatic check_plan(input string what, input bit noisy);
        bit          beyond;
        read_codes();
        for (int comparator = 0; comparator < 16; comparator++) begin
            beyond = share[comparator] > 1.0 || share[comparator] < 0.0;
            check(result_fits(comparator, codes[comparator], noisy),
                  $sformatf("%s: comparator %0d ended on %0d (target %0d, share %.2f)", what,
                            comparator, codes[comparator], target[comparator], share[comparator]));
            check(misses[comparator] == beyond,
                  $sformatf("%s: comparator %0d miss flag %0d", what, comparator, misses[comparator]));
        end
    endtask

    // -------------------------------------------------------------------------
    // Reset test
    // -------------------------------------------------------------------------
    function automatic int unknown_bits();
        logic [127:0] outputs;
        int count;
        outputs = {gray, ready, cal_sel, trim_q, trim_miss, dut.clk_gated, dut.ladder_on,
                   dut.track_enable, dut.strobe_enable, dut.cal, dut.trim};
        count = 0;
        for (int index = 0; index < 105; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                count++;
        return count;
    endfunction

    // rst_n starts unknown, as at power-up, and is asserted half a
    // nanosecond later; every output must be known from one period on.
    task automatic test_reset();
        int worst;
        worst = 0;
        en    = 1'b0;
        #0.5 rst_n = 1'b0;
        #(PERIOD);
        repeat (6) begin
            #(PERIOD / 2);
            worst = (unknown_bits() > worst) ? unknown_bits() : worst;
        end
        rst_n = 1'b1;
        repeat (6) begin
            #(PERIOD / 2);
            worst = (unknown_bits() > worst) ? unknown_bits() : worst;
        end
        unknown_outputs = worst;
        if (worst != 0)
            $display("FAIL %0d output bits unknown after reset", worst);
    endtask

    // -------------------------------------------------------------------------
    // Encoder: every thermometer code and each single bubble in both orders
    // -------------------------------------------------------------------------
    logic [14:0] encoder_therm;
    logic        encoder_sign;
    logic [4:0]  encoder_gray;

    kisfad_encoder encoder_alone (
        .therm (encoder_therm),
        .sign  (encoder_sign),
        .gray  (encoder_gray)
    );

    task automatic test_encoder();
        logic [14:0] word;
        for (int s = 0; s < 2; s++) begin
            encoder_sign = s[0];
            for (int fired = 0; fired <= 15; fired++) begin
                encoder_therm = thermometer(fired);
                #1 check(encoder_gray === expected_gray(s[0], fired),
                         $sformatf("encoder m=%0d sign=%0d", fired, s));
            end

            // both orders hold k ones, so both give the code of m = k
            for (int k = 1; k <= 14; k++) begin
                word = thermometer(k - 1);
                word[k-1] = 1'b1;
                word[k]   = 1'b0;
                encoder_therm = word;
                #1 check(encoder_gray === expected_gray(s[0], k),
                         $sformatf("encoder bubble 10 at k=%0d sign=%0d", k, s));
                word[k-1] = 1'b0;
                word[k]   = 1'b1;
                encoder_therm = word;
                #1 check(encoder_gray === expected_gray(s[0], k),
                         $sformatf("encoder bubble 01 at k=%0d sign=%0d", k, s));
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Conversion logic alone, code for code
    // -------------------------------------------------------------------------
    // kisfad_convert driven with its comparator outputs set by hand, the
    // strobe made as the clock generator makes it.
    localparam real STROBE_DELAY = 1.0;

    logic        alone_en = 1'b0;
    logic        alone_rst_n = 1'b0;
    logic        alone_phi_f = 1'b0;
    logic        alone_sign = 1'b0;
    logic [14:0] alone_therm = '0;
    logic [4:0]  alone_gray;
    logic        alone_gated;
    logic        alone_awake;

    kisfad_convert convert_alone (
        .clk       (clk),
        .en        (alone_en),
        .rst_n     (alone_rst_n),
        .phi_f     (alone_phi_f),
        .sign_q    (alone_sign),
        .therm     (alone_therm),
        .gray      (alone_gray),
        .clk_gated (alone_gated),
        .awake     (alone_awake)
    );

    always @(alone_gated or alone_awake) begin
        if (!alone_awake)
            alone_phi_f <= 1'b0;
        else
            alone_phi_f <= #(STROBE_DELAY) ~alone_gated & alone_awake;
    end

    // the sign settles in hold, the flash after its strobe, and the code
    // appears on the next falling edge
    task automatic convert_sample(input logic sign, input int fired);
        @(posedge alone_gated);
        #1.5 alone_sign = sign;
        @(posedge alone_phi_f);
        #0.5 alone_therm = thermometer(fired);
        alone_sign = ~sign;
        @(negedge alone_gated);
        #0.1 check(alone_gray === expected_gray(sign, fired),
                   $sformatf("converted m=%0d sign=%0d", fired, sign));
    endtask

    task automatic test_convert();
        logic [4:0] held;
        alone_rst_n = 1'b0;
        #7 check(!alone_awake && !alone_gated && alone_gray == 0, "conversion logic in reset");
        #3.3 alone_rst_n = 1'b1;
        repeat (4) begin
            @(posedge clk);
            #1 check(!alone_gated, "no gated clock asleep");
        end

        // the code held through sleep stays until the first new conversion
        #0.7 alone_en = 1'b1;
        alone_therm = thermometer(9);
        alone_sign  = 1'b1;
        @(posedge alone_awake);
        @(negedge alone_gated);
        #0.1 check(alone_gray == 0, "first gated fall after the wake loads no code");

        convert_sample(1'b1, 0);
        convert_sample(1'b0, 0);
        convert_sample(1'b1, 15);
        convert_sample(1'b0, 7);
        convert_sample(1'b1, 8);

        // gray holds between falling edges
        @(posedge alone_gated);
        held = alone_gray;
        alone_therm = thermometer(3);
        #0.2 check(alone_gray == held, "gray held between falling edges");

        // asleep again
        @(posedge clk);
        #0.3 alone_en = 1'b0;
        @(negedge alone_awake);
        @(negedge clk);
        #0.1 held = alone_gray;
        repeat (4) begin
            @(posedge clk);
            #1 check(!alone_gated && !alone_phi_f, "clock and strobe stopped asleep");
        end
        check(alone_gray == held && held == expected_gray(1'b0, 3), "last code held through sleep");
    endtask

    // -------------------------------------------------------------------------
    // Wake: synchroniser, ladder through a low glitch of en
    // -------------------------------------------------------------------------
    task automatic test_wake();
        int edges;
        reset_all();
        #0.7 en = 1'b1;
        edges = 0;
        while (!dut.logic_top.convert.awake && edges < 6) begin
            @(posedge clk);
            #0.1 edges++;
        end
        check(edges == 2 || edges == 3, $sformatf("awake after %0d clk edges", edges));
        periods(10);

        // en low for one period at four phases, then a short glitch
        for (int phase = 0; phase < 4; phase++) begin
            #(1.1 + phase) en = 1'b0;
            #(PERIOD) en = 1'b1;
            periods(6);
        end
        #1.3 en = 1'b0;
        #0.8 en = 1'b1;
        periods(6);
        check(dut.ladder_on, "ladder on after glitches of en");
        en = 1'b0;
        periods(6);
        check(!dut.ladder_on && !dut.clk_gated, "ladder off and clock stopped asleep");
    endtask

    // -------------------------------------------------------------------------
    // Search on placed thresholds
    // -------------------------------------------------------------------------
    task automatic test_search(input bit noisy, input int seed, input real first_share);
        string what;
        what = $sformatf("search %s seed %0d", noisy ? "noisy" : "noiseless", seed);
        reset_all();
        dut.core.load_parameters(synthetic);
        plan(first_share, seed);
        place_thresholds();
        dut.core.set_noise(noisy ? STEP_MV / 4.0 : 0.0, seed + 1);
        wake_up();
        start_search();
        finish_search(what);
        check_plan(what, noisy);
    endtask

    // levels past both ends of the trim on some comparators
    task automatic test_search_ends();
        reset_all();
        dut.core.load_parameters(synthetic);
        plan(0.25, 5);
        target[3]  = 31;
        share[3]   = 1.6;
        target[9]  = 0;
        share[9]   = -0.8;
        target[0]  = 0;
        share[0]   = -2.0;
        target[15] = 31;
        share[15]  = 40.0;
        place_thresholds();
        dut.core.set_noise(0.0, 1);
        wake_up();
        start_search();
        finish_search("search past the ends");
        check_plan("search past the ends", 1'b0);
    endtask

    // -------------------------------------------------------------------------
    // Search on the measured model with seeded offsets
    // -------------------------------------------------------------------------
    // Each result must lie within its residue: no farther from the level
    // than the larger step beside the code it ended on, plus twice the
    // noise; a miss only where the level lies beyond the trim's reach.
    task automatic test_seeded(input int die);
        real level;
        real noise;
        real here;
        real step;
        real reach_high;
        real reach_low;
        int  code;
        string what;
        what = $sformatf("seeded die %0d", die);
        reset_all();
        dut.core.load_parameters(measured);
        dut.core.set_die(die);
        wake_up();
        start_search();
        finish_search(what);
        read_codes();
        for (int comparator = 0; comparator < 16; comparator++) begin
            code  = codes[comparator];
            level = dut.core.placed_level(comparator);
            noise = dut.core.placed_noise(comparator);
            here  = dut.core.placed_threshold(comparator, code);
            step  = 0.0;
            if (code > 0)
                step = $abs(here - dut.core.placed_threshold(comparator, code - 1));
            if (code < 31 && $abs(here - dut.core.placed_threshold(comparator, code + 1)) > step)
                step = $abs(here - dut.core.placed_threshold(comparator, code + 1));
            reach_high = dut.core.placed_threshold(comparator, 0);
            reach_low  = dut.core.placed_threshold(comparator, 31);
            if (misses[comparator])
                check(level > reach_high - 2.0 * noise || level < reach_low + 2.0 * noise,
                      $sformatf("%s: comparator %0d flagged a miss with its level in reach", what, comparator));
            else begin
                check(level < reach_high + 2.0 * noise && level > reach_low - 2.0 * noise,
                      $sformatf("%s: comparator %0d out of reach and not flagged", what, comparator));
                check($abs(here - level) <= step + 2.0 * noise,
                      $sformatf("%s: comparator %0d at code %0d lies %.2f mV from its level (step %.2f mV)",
                                what, comparator, code, here - level, step));
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Sleep, cal_start in sleep, reset in a search
    // -------------------------------------------------------------------------
    // cal_start in sleep waits for the wake; the noiseless search then ends
    // on the same codes.
    task automatic test_start_asleep();
        reset_all();
        dut.core.load_parameters(synthetic);
        plan(0.5, 11);
        place_thresholds();
        dut.core.set_noise(0.0, 1);
        start_search();
        periods(40);
        check(!dut.cal && cal_sel == 0, "cal_start in sleep: no search asleep");
        read_codes();
        for (int comparator = 0; comparator < 16; comparator++)
            check(codes[comparator] == 16, "cal_start in sleep: codes held at mid-code");
        check(!ready, "cal_start in sleep: ready low");
        wake_up();
        finish_search("cal_start in sleep");
        check_plan("cal_start in sleep", 1'b0);
    endtask

    // A sleep in any trial repeats that trial after the wake. en falls just
    // after the search passes the given point, and the search sees the sleep
    // three periods later, when the synchronised en falls.
    task automatic test_sleep_in_search(input int level, input int trial, input int period,
                                        input int asleep);
        string what;
        int    count;
        what = $sformatf("sleep at level %0d trial %0d period %0d", level, trial, period);
        reset_all();
        dut.core.load_parameters(synthetic);
        plan(0.25, 3);
        place_thresholds();
        dut.core.set_noise(0.0, 1);
        wake_up();
        start_search();
        count = 0;
        while (!(dut.logic_top.calibration.level == level && dut.logic_top.calibration.trial == trial &&
                 dut.logic_top.calibration.period == period) && count < SEARCH_LIMIT) begin
            @(posedge clk);
            count++;
        end
        check(count < SEARCH_LIMIT, {what, ": the point is reached"});
        #1.7 en = 1'b0;
        periods(asleep);
        check(dut.cal && !ready, {what, ": frozen in sleep"});
        en = 1'b1;
        finish_search(what);
        check_plan(what, 1'b0);
    endtask

    task automatic test_reset_in_search();
        reset_all();
        dut.core.load_parameters(synthetic);
        plan(0.75, 8);
        place_thresholds();
        dut.core.set_noise(0.0, 1);
        wake_up();
        start_search();
        while (dut.logic_top.calibration.level != 5) @(posedge clk);
        periods(37);
        #1.1 rst_n = 1'b0;
        periods(2);
        read_codes();
        for (int comparator = 0; comparator < 16; comparator++) begin
            check(codes[comparator] == 16, $sformatf("rst_n in a search: code %0d to mid-code", comparator));
            check(!misses[comparator], "rst_n in a search: miss flags cleared");
        end
        check(!dut.cal && cal_sel == 0 && !ready && gray == 0, "rst_n in a search: idle outputs");
        rst_n = 1'b1;
        wake_up();
        start_search();
        finish_search("search after rst_n");
        check_plan("search after rst_n", 1'b0);
    endtask

    // -------------------------------------------------------------------------
    // Trim port and retention
    // -------------------------------------------------------------------------
    task automatic write_code(input int index, input int code);
        @(negedge clk);
        trim_index = 4'(index);
        trim_data  = 5'(code);
        trim_write = 1'b1;
        @(negedge clk);
        trim_write = 1'b0;
    endtask

    task automatic test_port_and_retention();
        logic [4:0] held [16];

        // written and read back, asleep
        reset_all();
        for (int index = 0; index < 16; index++)
            write_code(index, (7 * index + 3) % 32);
        read_codes();
        for (int index = 0; index < 16; index++)
            check(codes[index] == (7 * index + 3) % 32, $sformatf("port: code %0d read back", index));

        // a write in a search is ignored
        dut.core.load_parameters(synthetic);
        plan(0.25, 2);
        place_thresholds();
        dut.core.set_noise(0.0, 1);
        wake_up();
        start_search();
        while (dut.logic_top.calibration.level != 2) @(posedge clk);
        write_code(9, 31);
        finish_search("port write in a search");
        check_plan("port write in a search", 1'b0);

        // retained through sleep
        read_codes();
        for (int index = 0; index < 16; index++)
            held[index] = codes[index];
        en = 1'b0;
        periods(60);
        read_codes();
        for (int index = 0; index < 16; index++)
            check(codes[index] == held[index], $sformatf("code %0d held asleep", index));
        wake_up();
        read_codes();
        for (int index = 0; index < 16; index++)
            check(codes[index] == held[index], $sformatf("code %0d held after the wake", index));
    endtask

    // -------------------------------------------------------------------------
    // Ready after each wake
    // -------------------------------------------------------------------------
    // The input moves in sleep from a level of one code to a level of
    // another; while ready is high only the new code may be on the output,
    // and ready rises WAKE_PERIODS gated periods after the wake.
    task automatic settled_code(input real level, output logic [4:0] code);
        signal = level;
        periods(8);
        code = gray;
    endtask

    int gated_since_wake = 0;
    always @(posedge dut.clk_gated) gated_since_wake++;

    task automatic test_ready();
        logic [4:0] code_before;
        logic [4:0] code_after;
        int count;
        bit stale_ready;
        reset_all();
        dut.core.load_parameters(synthetic);
        plan(0.5, 4);
        place_thresholds();
        dut.core.set_noise(0.0, 1);
        wake_up();
        start_search();
        finish_search("ready");
        periods(WAKE_PERIODS + 4);
        check(ready, "ready after the search");
        settled_code(5.5 * LSB, code_after);
        settled_code(-9.5 * LSB, code_before);
        check(code_before != code_after, "ready: two distinct codes");

        for (int phase = 0; phase < 3; phase++) begin
            settled_code(-9.5 * LSB, code_before);
            #(0.3 + 1.6 * phase) en = 1'b0;
            periods(3);
            check(!ready, $sformatf("ready low asleep, phase %0d", phase));
            periods(5);
            signal = 5.5 * LSB;
            periods(7);
            #(0.9 + 1.3 * phase) en = 1'b1;
            gated_since_wake = 0;
            count            = 0;
            stale_ready      = 0;
            while (!ready && count < 20) begin
                @(posedge clk);
                count++;
            end
            check(ready, $sformatf("ready rises after wake, phase %0d", phase));
            check(gated_since_wake == WAKE_PERIODS,
                  $sformatf("ready after %0d gated periods, phase %0d", gated_since_wake, phase));
            repeat (12) begin
                @(negedge clk);
                #1 if (ready && gray != code_after) stale_ready = 1;
            end
            check(!stale_ready, $sformatf("ready high with a stale code, phase %0d", phase));
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("synthetic=%s", synthetic))
            $fatal(1, "logic_tb: +synthetic=FILE is missing");
        if (!$value$plusargs("measured=%s", measured))
            $fatal(1, "logic_tb: +measured=FILE is missing");
        dut.core.load_parameters(synthetic);

        test_reset();
        test_encoder();
        test_convert();
        test_wake();
        test_search(1'b0, 1, 0.25);
        test_search(1'b0, 2, 0.75);
        test_search(1'b1, 3, 0.25);
        test_search(1'b1, 4, 0.75);
        test_search(1'b1, 5, 0.5);
        test_search_ends();
        for (int die = 1; die <= 4; die++)
            test_seeded(die);
        test_start_asleep();
        test_sleep_in_search(0, 0, 3, 7);
        test_sleep_in_search(0, 4, 76, 4);
        test_sleep_in_search(7, 2, 16, 9);
        test_sleep_in_search(15, 5, 30, 5);
        test_sleep_in_search(14, 5, 77, 12);
        test_reset_in_search();
        test_port_and_retention();
        test_ready();

        check(strobes_without_ladder == 0, $sformatf("%0d strobes on a ladder that is off", strobes_without_ladder));
        check(runt_pulses == 0, $sformatf("%0d short pulses on the gated clock", runt_pulses));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
