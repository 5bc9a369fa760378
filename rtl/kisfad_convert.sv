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

    // The ladder starts on en itself, since its taps take several periods to
    // settle from refp, and stays on until the clock gate has stopped: the
    // synchronised en stops the clock two edges after en falls, and the flash
    // must not strobe on a collapsing ladder in between, nor after a low
    // glitch of en.
    assign ladder_on = rst_n & (en | awake);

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

    // Output register. On the first gated falling edge after a wake the flash
    // and sign latches still hold decisions from before the sleep, so the
    // register loads only once the strobe enable was already high at the edge
    // before, and holds the last code converted before the sleep until then.
    always_ff @(negedge clk_gated or negedge rst_n) begin
        if (!rst_n)
            gray <= 5'b0;
        else if (strobe_enable)
            gray <= gray_next;
    end

endmodule
