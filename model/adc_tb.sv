// =============================================================================
// adc_tb.sv  calibration, ramp and sine on the model's dies
// =============================================================================
`timescale 1ns / 1ps

module adc_tb;

    localparam real PERIOD        = 5.0;
    localparam real LSB           = 0.03125;
    localparam int  SEARCH_LIMIT  = 16 * 6 * 82 + 400;
    localparam int  RAMP_PER_LSB  = 64;
    localparam real RAMP_REACH    = 17.0;
    localparam int  SINE_SAMPLES  = 4096;
    localparam int  SINE_CYCLES   = 2039;
    localparam int  LEAD_IN       = 16;
    localparam real SINE_STEP     = 0.05;
    localparam real PI            = 3.14159265358979;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       rst_n = 1'b0;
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

    // calibration levels, as the bench's source applies them
    always @(cal_sel) calibration = cal_sel * LSB;

    string parameters;
    string out_path;
    int    dies;
    int    out;

    // -------------------------------------------------------------------------
    // Steps of a die
    // -------------------------------------------------------------------------
    task automatic calibrate(input int die);
        int periods;
        rst_n = 1'b0;
        en    = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        en = 1'b1;
        @(posedge clk);
        cal_start <= 1'b1;
        @(posedge clk);
        cal_start <= 1'b0;
        periods = 0;
        do begin
            @(posedge clk);
            periods++;
        end while (!ready && periods < SEARCH_LIMIT);
        if (!ready)
            $fatal(1, "die %0d: not ready %0d periods after cal_start", die, periods);
    endtask

    // codes and misses through the trim port
    task automatic read_back(input int die);
        $fwrite(out, "codes %0d", die);
        for (int index = 0; index < 16; index++) begin
            trim_index = 4'(index);
            #1 $fwrite(out, " %0d", trim_q);
        end
        $fwrite(out, "\nmisses %0d", die);
        for (int index = 0; index < 16; index++) begin
            trim_index = 4'(index);
            #1 $fwrite(out, " %0d", trim_miss);
        end
        $fwrite(out, "\n");
    endtask

    // Each level is applied at a clock rise and sampled in that period; its
    // code is on the output from the falling edge of the next period, so it is
    // read at the rise two periods later.
    task automatic ramp(input int die);
        int   count;
        real  start;
        real  step;
        logic [4:0] codes [$];
        count = int'(2.0 * RAMP_REACH * RAMP_PER_LSB) + 1;
        start = -RAMP_REACH * LSB;
        step  = LSB / RAMP_PER_LSB;
        @(posedge clk);
        for (int sample = 0; sample < count + 2; sample++) begin
            signal = start + step * (sample < count ? sample : count - 1);
            @(posedge clk);
            if (sample >= 2)
                codes.push_back(gray);
        end
        $fwrite(out, "ramp %0d %.6f %.6f", die, 1000.0 * start, 1000.0 * step);
        foreach (codes[index])
            $fwrite(out, " %0d", codes[index]);
        $fwrite(out, "\n");
    endtask

    // Coherent sine near Nyquist. The input is updated every SINE_STEP ns, a
    // step that divides the period, so each sampling instant sees the input
    // of a fixed instant up to one step earlier: a constant delay, which
    // moves no figure of a coherent record.
    task automatic sine(input int die);
        real  amplitude;
        real  frequency;
        realtime start;
        logic [4:0] codes [$];
        amplitude = 0.5 * $pow(10.0, -0.5 / 20.0);
        frequency = SINE_CYCLES / (SINE_SAMPLES * PERIOD);
        @(posedge clk);
        start = $realtime;
        fork
            begin : source
                forever begin
                    signal = amplitude * $sin(2.0 * PI * frequency * ($realtime - start));
                    #(SINE_STEP);
                end
            end
            begin
                repeat (LEAD_IN + 2) @(posedge clk);
                repeat (SINE_SAMPLES) begin
                    codes.push_back(gray);
                    @(posedge clk);
                end
                disable source;
            end
        join
        $fwrite(out, "sine %0d %0d %0d", die, SINE_CYCLES, SINE_SAMPLES);
        foreach (codes[index])
            $fwrite(out, " %0d", codes[index]);
        $fwrite(out, "\n");
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("parameters=%s", parameters))
            $fatal(1, "adc_tb: +parameters=FILE is missing");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "adc_tb: +out=FILE is missing");
        if (!$value$plusargs("dies=%d", dies))
            dies = 16;
        dut.core.load_parameters(parameters);
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "adc_tb: can't write %s", out_path);
        $fwrite(out, "# adc_tb: %s, %0d dies\n", parameters, dies);
        for (int die = 1; die <= dies; die++) begin
            dut.core.set_die(die);
            calibrate(die);
            read_back(die);
            ramp(die);
            sine(die);
        end
        $fclose(out);
        $finish;
    end

endmodule
