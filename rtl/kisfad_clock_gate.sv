// =============================================================================
// kisfad_clock_gate.sv  latch-based glitch-free clock gate
// =============================================================================
module kisfad_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic clk_gated
);

    logic enable_latched;

    // The latch is open only while clk is low, so the AND never sees the
    // enable change during a high phase. It has no reset of its own, because
    // rst_n clears the enable, which passes in the next low phase of clk.
    always_latch begin
        if (!clk)
            enable_latched <= enable;
    end

    assign clk_gated = clk & enable_latched;

endmodule
