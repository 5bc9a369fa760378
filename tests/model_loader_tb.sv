// =============================================================================
// model_loader_tb.sv  parameter file and folding transfer of the model
// =============================================================================
`timescale 1ns / 1ps

module model_loader_tb;

    logic        clk_gated = 1'b0;
    logic [79:0] trim = '0;
    logic        phi_f;
    logic        sign_q;
    logic [14:0] therm;

    kisfad_core_model core (
        .clk_gated     (clk_gated),
        .ladder_on     (1'b0),
        .track_enable  (1'b0),
        .strobe_enable (1'b0),
        .cal           (1'b0),
        .trim          (trim),
        .signal        (0.0),
        .calibration   (0.0),
        .phi_f         (phi_f),
        .sign_q        (sign_q),
        .therm         (therm)
    );

    string path;

    initial begin
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "model_loader_tb: +parameters=FILE is missing");
        core.load_parameters(path);
        $display("fold_plus_half = %.4f", core.fold(0, 15.625));
        $display("fold_plus_3 = %.4f", core.fold(0, 93.75));
        $display("fold_minus_20 = %.4f", core.fold(1, 625.0));
        $display("fold_plus_negative = %.4f", core.fold(0, -93.75));
        $display("gain_minus_15 = %.4f", core.gain[1][15]);
        $display("threshold_7_3 = %.4f", core.threshold[7][3]);
        $display("sigma_15 = %.4f", core.sigma_mv[15]);
        $finish;
    end

endmodule
