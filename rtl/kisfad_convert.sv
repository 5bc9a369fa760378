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
    output logic        awake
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

    // clock gate
    kisfad_clock_gate clock_gate (
        .clk       (clk),
        .enable    (awake),
        .clk_gated (clk_gated)
    );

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
