// =============================================================================
// kisfad_model.sv  converter as its logic on the analog core model
// =============================================================================
`timescale 1ns / 1ps

module kisfad_model (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic [3:0] trim_index,
    input  logic [4:0] trim_data,
    input  logic       trim_write,
    input  real        signal,
    input  real        calibration,
    output logic [4:0] gray,
    output logic       ready,
    output logic [3:0] cal_sel,
    output logic [4:0] trim_q,
    output logic       trim_miss
);

    logic        phi_f;
    logic        sign_q;
    logic [14:0] therm;
    logic        clk_gated;
    logic        ladder_on;
    logic        track_enable;
    logic        strobe_enable;
    logic        cal;
    logic [79:0] trim;

    // logic
    kisfad_logic logic_top (
        .clk           (clk),
        .en            (en),
        .rst_n         (rst_n),
        .cal_start     (cal_start),
        .trim_index    (trim_index),
        .trim_data     (trim_data),
        .trim_write    (trim_write),
        .phi_f         (phi_f),
        .sign_q        (sign_q),
        .therm         (therm),
        .gray          (gray),
        .ready         (ready),
        .cal_sel       (cal_sel),
        .trim_q        (trim_q),
        .trim_miss     (trim_miss),
        .clk_gated     (clk_gated),
        .ladder_on     (ladder_on),
        .track_enable  (track_enable),
        .strobe_enable (strobe_enable),
        .cal           (cal),
        .trim          (trim)
    );

    // analog core
    kisfad_core_model core (
        .clk_gated     (clk_gated),
        .ladder_on     (ladder_on),
        .track_enable  (track_enable),
        .strobe_enable (strobe_enable),
        .cal           (cal),
        .trim          (trim),
        .signal        (signal),
        .calibration   (calibration),
        .phi_f         (phi_f),
        .sign_q        (sign_q),
        .therm         (therm)
    );

endmodule
