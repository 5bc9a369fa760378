// =============================================================================
// kisfad_clock_gate.sv  latch-based glitch-free clock gate
// =============================================================================
module kisfad_clock_gate (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic clk_gated
);

    logic enable_latched;

    // The latch is open only while clk is low, so the AND never sees the
    // enable change during a high phase.
    always_latch begin
        if (!rst_n)
            enable_latched <= 1'b0;
        else if (!clk)
            enable_latched <= enable;
    end

    assign clk_gated = clk & enable_latched;

endmodule
