// =============================================================================
// kisfad_convert.sv  wake synchroniser, clock gate, Gray output register
// =============================================================================
module kisfad_convert (
    input  logic        clk,
    input  logic        en,
    input  logic        rst_n,
    input  logic        phi_f,
    input  logic        sign_q,
    input  logic [14:0] therm,
    output logic [4:0]  gray,
    output logic        clk_gated,
    output logic        awake,
    output logic        ladder_on,
    output logic        track_enable,
    output logic        strobe_enable
);

    logic [1:0] en_sync;
    logic       sign_held;
    logic [4:0] gray_next;

    // en synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            en_sync <= 2'b00;
        else
            en_sync <= {en_sync[0], en};
    end

    assign awake = en_sync[1];

    // The ladder needs no synchronised enable, and its taps take several
    // periods to settle from refp, so it starts on en itself.
    assign ladder_on = en & rst_n;

    // clock gate
    kisfad_clock_gate clock_gate (
        .clk       (clk),
        .enable    (awake),
        .clk_gated (clk_gated)
    );

    // Phase enables. The clock generator starts tracking on the first gated
    // rising edge and strobes the flash only after the first gated falling
    // edge, so a wake never strobes the flash on an unsampled input. Both
    // clear at once while awake is low, because the gate stops the clock on
    // the edge on which awake falls.
    always_ff @(posedge clk_gated or negedge awake) begin
        if (!awake)
            track_enable <= 1'b0;
        else
            track_enable <= awake;
    end

    always_ff @(negedge clk_gated or negedge awake) begin
        if (!awake)
            strobe_enable <= 1'b0;
        else
            strobe_enable <= track_enable;
    end

    // Sign register. The sign comparator decides the next sample before the
    // output register samples, so the sign is taken on the flash strobe.
    always_ff @(posedge phi_f or negedge rst_n) begin
        if (!rst_n)
            sign_held <= 1'b0;
        else
            sign_held <= sign_q;
    end

    // encoder
    kisfad_encoder encoder (
        .therm (therm),
        .sign  (sign_held),
        .gray  (gray_next)
    );

    // output register
    always_ff @(negedge clk_gated or negedge rst_n) begin
        if (!rst_n)
            gray <= 5'b0;
        else
            gray <= gray_next;
    end

endmodule
