// =============================================================================
// kisfad_cal.sv  calibration search, trim registers and ready
// =============================================================================
module kisfad_cal #(
    parameter int SETTLE_PERIODS = 16,
    parameter int COUNT_PERIODS  = 64,
    parameter int WAKE_PERIODS   = 9
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        awake,
    input  logic        clk_gated,
    input  logic        cal_start,
    input  logic        sign_code,
    input  logic [14:0] therm,
    input  logic [3:0]  trim_index,
    input  logic [4:0]  trim_data,
    input  logic        trim_write,
    output logic [4:0]  trim_q,
    output logic        trim_miss,
    output logic [79:0] trim,
    output logic        cal,
    output logic [3:0]  cal_sel,
    output logic        ready
);

    localparam logic [6:0] HALF          = 7'(COUNT_PERIODS / 2);
    localparam logic [6:0] FIRST_COUNTED = 7'(SETTLE_PERIODS);
    localparam logic [6:0] LAST_COUNTED  = 7'(SETTLE_PERIODS + COUNT_PERIODS - 1);
    localparam logic [6:0] EVALUATE      = 7'(SETTLE_PERIODS + COUNT_PERIODS);
    localparam logic [6:0] ADVANCE       = 7'(SETTLE_PERIODS + COUNT_PERIODS + 1);
    localparam logic [4:0] MID_CODE      = 5'd16;
    localparam logic [2:0] SIXTH_TRIAL   = 3'd5;

    logic        cal_clock;
    logic        pending;
    logic        busy;
    logic        done;
    logic [3:0]  level;
    logic [2:0]  trial;
    logic [4:0]  code;
    logic [6:0]  period;
    logic [6:0]  ones;
    logic [6:0]  last_ones;
    logic        decision;
    logic        counted;
    logic [4:0]  codes [16];
    logic [15:0] misses;

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------
    // The gate stays open through a search frozen by sleep, so that the
    // interrupted trial is restarted on the clock rather than by a reset.
    kisfad_clock_gate clock_gate (
        .clk       (clk),
        .enable    (busy | pending | cal_start | trim_write),
        .clk_gated (cal_clock)
    );

    // -------------------------------------------------------------------------
    // Decision of the selected comparator
    // -------------------------------------------------------------------------
    // Taken on the falling edge, as the output register does, and again on
    // the rising edge, so that the count has a whole period; level 0 is the
    // sign, registered in the output code's top bit.
    always_ff @(negedge cal_clock or negedge rst_n) begin
        if (!rst_n)
            decision <= 1'b0;
        else if (level == 4'd0)
            decision <= sign_code;
        else
            decision <= therm[level - 4'd1];
    end

    always_ff @(posedge cal_clock or negedge rst_n) begin
        if (!rst_n)
            counted <= 1'b0;
        else
            counted <= decision;
    end

    // -------------------------------------------------------------------------
    // Trial arithmetic
    // -------------------------------------------------------------------------
    // A trial is 16 settling periods, 64 counted ones, a period that
    // evaluates the count into registers and one that acts on them, so that
    // no path crosses the comparisons and the trim registers in one period.
    // Trials 0 to 4 set bits 4 to 0 in turn; the sixth trial measures
    // whichever of code and code + 1 the bit-0 trial did not.
    logic [4:0] tested;
    logic       below_half;
    logic [4:0] sar_code;
    logic [6:0] count_at_code;
    logic [6:0] count_above;
    logic       keep_above;
    logic [4:0] final_code;
    logic [6:0] final_count;
    logic       final_miss;
    logic       search_begins;
    logic       evaluating;
    logic       advancing;

    // evaluated at the end of a trial
    logic [4:0] next_code;
    logic [4:0] kept_code;
    logic       kept_miss;
    logic       comparator_done;

    function automatic logic [6:0] distance(input logic [6:0] count);
        return (count >= HALF) ? count - HALF : HALF - count;
    endfunction

    assign tested = (trial != SIXTH_TRIAL) ? code | (5'b10000 >> trial) :
                    code[0]                ? code + 5'd1 : code;

    assign below_half = ones < HALF;
    assign sar_code   = below_half ? tested : code;

    // sixth trial: the count nearer one half wins, a tie keeps code
    assign count_at_code = code[0] ? last_ones : ones;
    assign count_above   = code[0] ? ones : last_ones;
    assign keep_above    = distance(count_above) < distance(count_at_code);

    // At code 31 no sixth trial runs, and the last trial measured code 31.
    assign final_code  = (trial != SIXTH_TRIAL) ? sar_code :
                         keep_above              ? code + 5'd1 : code;
    assign final_count = (trial != SIXTH_TRIAL) ? ones :
                         keep_above              ? count_above : count_at_code;

    // a miss: an end code with its count still on the far side of one half
    assign final_miss = (final_code == 5'd0  && final_count >= HALF) ||
                        (final_code == 5'd31 && final_count <  HALF);

    assign search_begins = !busy && pending && awake;
    assign evaluating    = busy && awake && period == EVALUATE;
    assign advancing     = busy && awake && period == ADVANCE;

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    // A cal_start in sleep waits for the wake; a sleep in a trial restarts
    // that trial, whose settling periods cover the wake-up.
    always_ff @(posedge cal_clock or negedge rst_n) begin
        if (!rst_n) begin
            pending         <= 1'b0;
            busy            <= 1'b0;
            done            <= 1'b0;
            level           <= 4'd0;
            trial           <= 3'd0;
            code            <= 5'd0;
            period          <= 7'd0;
            ones            <= 7'd0;
            last_ones       <= 7'd0;
            misses          <= 16'd0;
            next_code       <= 5'd0;
            kept_code       <= 5'd0;
            kept_miss       <= 1'b0;
            comparator_done <= 1'b0;
        end else if (!busy) begin
            if (cal_start)
                pending <= 1'b1;
            if (search_begins) begin
                pending <= 1'b0;
                busy    <= 1'b1;
                done    <= 1'b0;
                level   <= 4'd0;
                trial   <= 3'd0;
                code    <= 5'd0;
                period  <= 7'd0;
                ones    <= 7'd0;
                misses  <= 16'd0;
            end else if (trim_write) begin
                done    <= 1'b1;
            end
        end else if (!awake) begin
            period <= 7'd0;
            ones   <= 7'd0;
        end else if (evaluating) begin
            period          <= ADVANCE;
            next_code       <= sar_code;
            kept_code       <= final_code;
            kept_miss       <= final_miss;
            comparator_done <= trial == SIXTH_TRIAL || (trial == 3'd4 && sar_code == 5'd31);
        end else if (advancing) begin
            period    <= 7'd0;
            ones      <= 7'd0;
            last_ones <= ones;
            if (!comparator_done) begin
                code  <= next_code;
                trial <= trial + 3'd1;
            end else begin
                misses[level] <= kept_miss;
                code          <= 5'd0;
                trial         <= 3'd0;
                if (level == 4'd15) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    level <= level + 4'd1;
                end
            end
        end else begin
            period <= period + 7'd1;
            if (period >= FIRST_COUNTED && period <= LAST_COUNTED)
                ones <= ones + {6'd0, counted};
        end
    end

    // -------------------------------------------------------------------------
    // Trim registers
    // -------------------------------------------------------------------------
    // Each holds mid-code from rst_n and keeps its code through sleep. In a
    // search the current level's register takes the code on trial at every
    // edge, so the new trial's code from the first edge of its settling, and
    // the kept code as the comparator ends; outside a search the port
    // writes. One write port serves both, since they never write at once.
    logic       write_enable;
    logic [3:0] write_index;
    logic [4:0] write_code;

    assign write_enable = busy ? awake : trim_write;
    assign write_index  = busy ? level : trim_index;
    assign write_code   = !busy ? trim_data : ((advancing && comparator_done) ? kept_code : tested);

    for (genvar index = 0; index < 16; index++) begin : g_trim
        always_ff @(posedge cal_clock or negedge rst_n) begin
            if (!rst_n)
                codes[index] <= MID_CODE;
            else if (write_enable && write_index == 4'(index))
                codes[index] <= write_code;
        end

        assign trim[5 * index +: 5] = codes[index];
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    assign cal       = busy;
    assign cal_sel   = busy ? level : 4'd0;
    assign trim_q    = codes[trim_index];
    assign trim_miss = misses[trim_index];

    // -------------------------------------------------------------------------
    // Ready
    // -------------------------------------------------------------------------
    // The wake counter runs on the gated conversion clock. It is cleared
    // asynchronously while the synchronised en is low, since the gate stops
    // on the edge on which en falls and a synchronous clear would never be
    // seen, and synchronously while the input is on the calibration levels.
    // Its own gate stops it once it has counted.
    logic [3:0] wake_count;
    logic       wake_done;
    logic       wake_clock;

    assign wake_done = wake_count == 4'(WAKE_PERIODS);

    kisfad_clock_gate wake_gate (
        .clk       (clk_gated),
        .enable    (!wake_done || busy),
        .clk_gated (wake_clock)
    );

    always_ff @(posedge wake_clock or negedge awake) begin
        if (!awake)
            wake_count <= 4'd0;
        else if (busy)
            wake_count <= 4'd0;
        else
            wake_count <= wake_count + 4'd1;
    end

    assign ready = done && wake_done && !busy;

endmodule
