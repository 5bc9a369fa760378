// =============================================================================
// kisfad_core_model.sv  real-number model of the analog core
// =============================================================================
`timescale 1ns / 1ps

module kisfad_core_model (
    input  logic        clk_gated,
    input  logic        ladder_on,
    input  logic        track_enable,
    input  logic        strobe_enable,
    input  logic        cal,
    input  logic [79:0] trim,
    input  real         signal,
    input  real         calibration,
    output logic        phi_f,
    output logic        sign_q,
    output logic [14:0] therm
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    // The taps settle within three periods of the wake (budget of the
    // architecture, Section 5.4); the model takes that as a time constant of
    // one period. The decision delays place the latch outputs well before
    // the sign register and the output register read them.
    localparam real LADDER_TAU_NS   = 5.0;
    localparam real SIGN_DELAY_NS   = 0.4;
    localparam real FLASH_DELAY_NS  = 0.5;
    localparam real NOISE_REACH     = 8.0;
    localparam int  MAX_FOLD_POINTS = 16;
    localparam real PI              = 3.14159265358979;

    // -------------------------------------------------------------------------
    // Parameters of one corner, in mV and ns
    // -------------------------------------------------------------------------
    real lsb_mv;
    real t_sample_ns;
    real t_flash_ns;
    real fold_input    [2][MAX_FOLD_POINTS];
    real fold_output   [2][MAX_FOLD_POINTS];
    int  fold_points   [2];
    real residue       [2];
    real feedthrough   [2];
    real threshold     [16][32];
    real noise_mv;
    real sigma_mv      [16];

    // die
    real offset_mv     [16];
    int unsigned random_state;

    // state between conversions
    real    sampled_mv;
    real    flash_input_mv;
    real    previous_flash_mv;
    int     side;
    realtime ladder_rise;

    localparam int PLUS  = 0;
    localparam int MINUS = 1;

    // -------------------------------------------------------------------------
    // Random numbers
    // -------------------------------------------------------------------------
    // xorshift32 and Box-Muller, so that a seed gives the same die in every
    // simulator. One stream serves the offsets of a die and then its noise.
    function automatic real uniform();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return (real'(random_state) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        real first;
        real second;
        first  = uniform();
        second = uniform();
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    // -------------------------------------------------------------------------
    // Folding transfer
    // -------------------------------------------------------------------------
    // Piecewise linear through the measured points and through zero, odd
    // about zero, and extended past the last point with the last slope.
    function automatic real fold(input int sign_side, input real rectified_mv);
        real magnitude;
        real lower_in;
        real lower_out;
        real upper_in;
        real upper_out;
        int  upper;
        magnitude = rectified_mv < 0.0 ? -rectified_mv : rectified_mv;

        // first point above the magnitude, else the last
        upper = 0;
        while (upper < fold_points[sign_side] - 1 && fold_input[sign_side][upper] < magnitude)
            upper++;
        lower_in  = (upper == 0) ? 0.0 : fold_input[sign_side][upper - 1];
        lower_out = (upper == 0) ? 0.0 : fold_output[sign_side][upper - 1];
        upper_in  = fold_input[sign_side][upper];
        upper_out = fold_output[sign_side][upper];

        magnitude = lower_out + (magnitude - lower_in) * (upper_out - lower_out) / (upper_in - lower_in);
        return rectified_mv < 0.0 ? -magnitude : magnitude;
    endfunction

    // g_k,s, the folding gain at flash comparator k's threshold
    real gain [2][16];

    task automatic set_gains();
        for (int sign_side = PLUS; sign_side <= MINUS; sign_side++)
            for (int comparator = 1; comparator <= 15; comparator++)
                gain[sign_side][comparator] = fold(sign_side, comparator * lsb_mv) / (comparator * lsb_mv);
    endtask

    // -------------------------------------------------------------------------
    // Comparator decisions
    // -------------------------------------------------------------------------
    function automatic logic [4:0] code_of(input int comparator);
        return trim[5 * comparator +: 5];
    endfunction

    // Noise is drawn only where it could reach the threshold, which changes
    // no decision beyond NOISE_REACH sigma and saves most of the draws.
    function automatic logic decide(input real margin_mv, input real noise_rms_mv);
        if (noise_rms_mv <= 0.0 || margin_mv > NOISE_REACH * noise_rms_mv ||
            margin_mv < -NOISE_REACH * noise_rms_mv)
            return margin_mv > 0.0;
        return margin_mv + noise_rms_mv * gaussian() > 0.0;
    endfunction

    function automatic real ladder_share();
        if (!ladder_on)
            return 0.0;
        return 1.0 - $exp(-($realtime - ladder_rise) / LADDER_TAU_NS);
    endfunction

    function automatic real input_mv();
        return 1000.0 * (cal ? calibration : signal);
    endfunction

    always @(posedge ladder_on) ladder_rise = $realtime;

    // -------------------------------------------------------------------------
    // Sampling and sign decision
    // -------------------------------------------------------------------------
    // s = sign(x(t_s) - theta_0(c_0) - o_0 + e)
    // Track is held on through sleep, so the first gated period samples too.
    always @(posedge clk_gated) begin
        #(t_sample_ns);
        if (track_enable) begin
            sampled_mv = input_mv();
            side = decide(sampled_mv - threshold[0][code_of(0)] - offset_mv[0], noise_mv) ? PLUS : MINUS;
            sign_q <= #(SIGN_DELAY_NS) (side == PLUS);
        end
    end

    // -------------------------------------------------------------------------
    // Flash strobe and decisions
    // -------------------------------------------------------------------------
    // u = s x(t_s)
    // f = F_s(u) + rho_s (f_previous - F_s(u)) + phi_s s (x(t_f) - x(t_s))
    // comparator k fires when f > theta_k(c_k) + g_k,s (o_k + e)
    always @(negedge clk_gated) begin
        #(t_flash_ns - 2.5);
        if (strobe_enable) begin
            real direction;
            real rectified_mv;
            real held_mv;
            real reference_mv;
            logic [14:0] fired;
            direction      = (side == PLUS) ? 1.0 : -1.0;
            rectified_mv   = direction * sampled_mv;
            held_mv        = fold(side, rectified_mv);
            flash_input_mv = held_mv + residue[side] * (previous_flash_mv - held_mv)
                             + feedthrough[side] * direction * (input_mv() - sampled_mv);
            previous_flash_mv = flash_input_mv;
            for (int comparator = 1; comparator <= 15; comparator++) begin
                reference_mv = threshold[comparator][code_of(comparator)] * ladder_share()
                               + gain[side][comparator] * offset_mv[comparator];
                fired[comparator - 1] = decide(flash_input_mv - reference_mv,
                                               gain[side][comparator] * noise_mv);
            end
            phi_f = 1'b1;
            therm <= #(FLASH_DELAY_NS) fired;
        end
    end

    always @(posedge clk_gated or negedge strobe_enable) begin
        if (!strobe_enable)
            phi_f = 1'b0;
        else begin
            #(t_flash_ns - 2.5);
            phi_f = 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Die
    // -------------------------------------------------------------------------
    // Die 0 is the nominal die with no offsets; die d draws o_k from
    // N(0, sigma_k) with its own fixed seed.
    task automatic set_die(input int die);
        random_state = 32'h9E3779B9 ^ (32'(die) * 32'd2654435761);
        if (random_state == 0)
            random_state = 1;
        for (int comparator = 0; comparator < 16; comparator++)
            offset_mv[comparator] = (die == 0) ? 0.0 : sigma_mv[comparator] * gaussian();
    endtask

    // -------------------------------------------------------------------------
    // Settings for benches that place thresholds themselves
    // -------------------------------------------------------------------------
    task automatic set_threshold(input int comparator, input int code, input real value_mv);
        threshold[comparator][code] = value_mv;
    endtask

    task automatic set_offset(input int comparator, input real value_mv);
        offset_mv[comparator] = value_mv;
    endtask

    task automatic set_noise(input real rms_mv, input int seed);
        noise_mv     = rms_mv;
        random_state = (seed == 0) ? 1 : seed;
    endtask

    // comparator k's threshold and offset where the comparison is made: at
    // the ADC input for the sign, at the flash input on the positive side
    function automatic real placed_threshold(input int comparator, input int code);
        if (comparator == 0)
            return threshold[0][code] + offset_mv[0];
        return threshold[comparator][code] + gain[PLUS][comparator] * offset_mv[comparator];
    endfunction

    // a calibration level where comparator k compares it
    function automatic real placed_level(input int comparator);
        return (comparator == 0) ? 0.0 : fold(PLUS, comparator * lsb_mv);
    endfunction

    // decision noise where comparator k compares
    function automatic real placed_noise(input int comparator);
        return (comparator == 0) ? noise_mv : gain[PLUS][comparator] * noise_mv;
    endfunction

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------
    // A line is a key and up to 40 numbers.
    string key;
    real   fields [40];
    int    field_count;
    bit    garbled;

    function automatic bit numeric(input string word);
        byte letter;
        bit  digit;
        digit = 0;
        for (int index = 0; index < word.len(); index++) begin
            letter = word[index];
            if (letter >= "0" && letter <= "9")
                digit = 1;
            else if (!(letter == "." || letter == "-" || letter == "+" || letter == "e" || letter == "E"))
                return 0;
        end
        return digit;
    endfunction

    task automatic split(input string line);
        int    first;
        int    words;
        string word;
        byte   letter;
        bit  blank;
        key         = "";
        field_count = 0;
        garbled     = 0;
        words       = 0;
        first       = -1;
        for (int index = 0; index <= line.len(); index++) begin
            letter = (index < line.len()) ? line[index] : 8'd32;
            blank  = letter == 8'd32 || letter == 8'd9 || letter == 8'd10 || letter == 8'd13;
            if (!blank && first < 0)
                first = index;
            if (blank && first >= 0) begin
                word = line.substr(first, index - 1);
                if (words == 0)
                    key = word;
                else if (field_count < 40) begin
                    garbled = garbled || !numeric(word);
                    fields[field_count] = word.atoreal();
                    field_count++;
                end
                words++;
                first = -1;
            end
        end
    endtask

    task automatic expect_fields(input string path, input int line_number, input int count);
        if (garbled && key != "corner")
            $fatal(1, "%s:%0d: %s has a field that is not a number", path, line_number, key);
        if (field_count != count)
            $fatal(1, "%s:%0d: %s takes %0d fields, found %0d", path, line_number, key, count,
                   field_count);
    endtask

    task automatic load_parameters(input string path);
        int     file;
        int     line_number;
        string  line;
        int     comparator;
        int     side_index;
        bit     seen_threshold [16];
        bit     seen_sigma     [16];
        bit [7:0] scalars;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model parameters: can't open %s", path);
        fold_points[PLUS]  = 0;
        fold_points[MINUS] = 0;
        scalars            = '0;
        line_number        = 0;
        for (int index = 0; index < 16; index++) begin
            seen_threshold[index] = 0;
            seen_sigma[index]     = 0;
        end
        while ($fgets(line, file) > 0) begin
            line_number++;
            split(line);
            if (key.len() == 0 || key.substr(0, 0) == "#")
                continue;
            if (key == "corner") begin
                    expect_fields(path, line_number, 1);
            end else if (key == "lsb_mv") begin
                    expect_fields(path, line_number, 1);
                    lsb_mv = fields[0];
                    scalars[0] = 1;
            end else if (key == "t_sample_ns") begin
                    expect_fields(path, line_number, 1);
                    t_sample_ns = fields[0];
                    scalars[1] = 1;
            end else if (key == "t_flash_ns") begin
                    expect_fields(path, line_number, 1);
                    t_flash_ns = fields[0];
                    scalars[2] = 1;
            end else if (key == "fold_plus" || key == "fold_minus") begin
                    expect_fields(path, line_number, 2);
                    side_index = (key == "fold_plus") ? PLUS : MINUS;
                    if (fold_points[side_index] == MAX_FOLD_POINTS)
                        $fatal(1, "%s:%0d: more than %0d fold points", path, line_number, MAX_FOLD_POINTS);
                    if (fold_points[side_index] > 0 &&
                        fields[0] <= fold_input[side_index][fold_points[side_index] - 1])
                        $fatal(1, "%s:%0d: fold levels must ascend", path, line_number);
                    fold_input[side_index][fold_points[side_index]]  = fields[0];
                    fold_output[side_index][fold_points[side_index]] = fields[1];
                    fold_points[side_index]++;
            end else if (key == "residue_plus" || key == "residue_minus") begin
                    expect_fields(path, line_number, 1);
                    residue[key == "residue_plus" ? PLUS : MINUS] = fields[0];
                    scalars[key == "residue_plus" ? 3 : 4] = 1;
            end else if (key == "feedthrough_plus" || key == "feedthrough_minus") begin
                    expect_fields(path, line_number, 1);
                    feedthrough[key == "feedthrough_plus" ? PLUS : MINUS] = fields[0];
                    scalars[key == "feedthrough_plus" ? 5 : 6] = 1;
            end else if (key == "threshold") begin
                    expect_fields(path, line_number, 33);
                    comparator = int'(fields[0]);
                    if (comparator < 0 || comparator > 15)
                        $fatal(1, "%s:%0d: no comparator %0d", path, line_number, comparator);
                    for (int code = 0; code < 32; code++)
                        threshold[comparator][code] = fields[code + 1];
                    seen_threshold[comparator] = 1;
            end else if (key == "noise_mv") begin
                    expect_fields(path, line_number, 1);
                    noise_mv = fields[0];
                    scalars[7] = 1;
            end else if (key == "sigma") begin
                    expect_fields(path, line_number, 2);
                    comparator = int'(fields[0]);
                    if (comparator < 0 || comparator > 15)
                        $fatal(1, "%s:%0d: no comparator %0d", path, line_number, comparator);
                    sigma_mv[comparator]   = fields[1];
                    seen_sigma[comparator] = 1;
            end else begin
                    $fatal(1, "%s:%0d: unknown item %s", path, line_number, key);
            end
        end
        $fclose(file);

        // every item once
        if (scalars != 8'hFF)
            $fatal(1, "%s: a single value is missing (found %b of lsb, instants, residues, feedthroughs, noise)",
                   path, scalars);
        if (fold_points[PLUS] < 2 || fold_points[MINUS] < 2)
            $fatal(1, "%s: fewer than two fold points for a sign", path);
        for (int index = 0; index < 16; index++) begin
            if (!seen_threshold[index])
                $fatal(1, "%s: no thresholds of comparator %0d", path, index);
            if (!seen_sigma[index])
                $fatal(1, "%s: no sigma of comparator %0d", path, index);
        end
        if (t_flash_ns <= 2.5 || t_sample_ns <= 0.0 || t_sample_ns >= 2.5)
            $fatal(1, "%s: sampling or flash instant outside its half period", path);
        set_gains();
    endtask

    // -------------------------------------------------------------------------
    // Start
    // -------------------------------------------------------------------------
    initial begin
        phi_f             = 1'b0;
        sign_q            = 1'b0;
        therm             = '0;
        side              = MINUS;
        sampled_mv        = 0.0;
        previous_flash_mv = 0.0;
        flash_input_mv    = 0.0;
        ladder_rise       = 0.0;
        random_state      = 1;
        for (int index = 0; index < 16; index++)
            offset_mv[index] = 0.0;
    end

endmodule
