// =============================================================================
// kisfad_encoder.sv  Gray encoder with first-order bubble correction
// =============================================================================
// The three layers follow the XOR-tree encoder of "A 2.2 mW 1.75 GS/s 5 Bit
// Folding Flash ADC in 90 nm Digital CMOS", Section IV-B. Its T_k is
// therm[k-1] here (1-based in the paper), and its G4..G1 is the Gray code of
// the number of fired comparators.
module kisfad_encoder (
    input  logic [14:0] therm,
    input  logic        sign,
    output logic [4:0]  gray
);

    // b ? a : c, returns the same code for 10 and 01 at a transition
    function automatic logic bubble_pick(input logic a, input logic b, input logic c);
        return (a & b) | (~b & c);
    endfunction

    logic [7:1] fold_x;
    logic [3:1] fold_y;
    logic [4:1] code;

    // first layer
    assign code[4] = bubble_pick(therm[6], therm[7], therm[8]);
    for (genvar i = 1; i <= 6; i++) begin : g_first
        assign fold_x[i] = therm[i-1] ^ therm[15-i];
    end
    assign fold_x[7] = bubble_pick(therm[6], ~therm[7], ~therm[8]);

    // second layer
    assign code[3] = bubble_pick(fold_x[3], fold_x[4], fold_x[5]);
    for (genvar i = 1; i <= 2; i++) begin : g_second
        assign fold_y[i] = fold_x[i] ^ fold_x[8-i];
    end
    assign fold_y[3] = bubble_pick(fold_x[3], ~fold_x[4], ~fold_x[5]);

    // third layer
    assign code[2] = bubble_pick(fold_y[1], fold_y[2], fold_y[3]);
    assign code[1] = bubble_pick(fold_y[1], ~fold_y[2], ~fold_y[3]);

    // Gray code of N = 16 + m or 15 - m: the sign on top, then Gray(m) with
    // its top bit inverted, which holds for both signs.
    assign gray = {sign, ~code[4], code[3:1]};

endmodule
