// =============================================================================
// kisfad_logic.sv  conversion and calibration logic of the converter
// =============================================================================
module kisfad_logic (
    input  logic        clk,
    input  logic        en,
    input  logic        rst_n,
    input  logic        cal_start,
    input  logic [3:0]  trim_index,
    input  logic [4:0]  trim_data,
    input  logic        trim_write,
    input  logic        phi_f,
    input  logic        sign_q,
    input  logic [14:0] therm,
    output logic [4:0]  gray,
    output logic        ready,
    output logic [3:0]  cal_sel,
    output logic [4:0]  trim_q,
    output logic        trim_miss,
    output logic        clk_gated,
    output logic        ladder_on,
    output logic        track_enable,
    output logic        strobe_enable,
    output logic        cal,
    output logic [79:0] trim
);

    logic awake;

    // conversion
    kisfad_convert convert (
        .clk           (clk),
        .en            (en),
        .rst_n         (rst_n),
        .phi_f         (phi_f),
        .sign_q        (sign_q),
        .therm         (therm),
        .gray          (gray),
        .clk_gated     (clk_gated),
        .awake         (awake),
        .ladder_on     (ladder_on),
        .track_enable  (track_enable),
        .strobe_enable (strobe_enable)
    );

    // calibration
    kisfad_cal calibration (
        .clk        (clk),
        .rst_n      (rst_n),
        .awake      (awake),
        .clk_gated  (clk_gated),
        .cal_start  (cal_start),
        .sign_code  (gray[4]),
        .therm      (therm),
        .trim_index (trim_index),
        .trim_data  (trim_data),
        .trim_write (trim_write),
        .trim_q     (trim_q),
        .trim_miss  (trim_miss),
        .trim       (trim),
        .cal        (cal),
        .cal_sel    (cal_sel),
        .ready      (ready)
    );

endmodule
