`timescale 1ns / 1fs

module furca_model_top (
    input  logic        clk,
    input  logic        enable,
    input  real         iin,
    output logic        bit_out,
    output logic        valid,
    output logic [12:0] data,
    output logic        data_strobe,
    output logic [3:0]  trim
);

    logic dec;
    logic en;
    logic rst1;
    logic rst2;
    logic cal;
    logic force_dac;
    real  y1;
    real  y2;

    furca_model model (
        .clk       (clk),
        .en        (en),
        .rst1      (rst1),
        .rst2      (rst2),
        .cal       (cal),
        .force_dac (force_dac),
        .trim      (trim),
        .iin       (iin),
        .dec       (dec),
        .bit_out   (bit_out),
        .y1        (y1),
        .y2        (y2)
    );

    furca_logic logic_top (
        .clk         (clk),
        .enable      (enable),
        .dec         (dec),
        .en          (en),
        .rst1        (rst1),
        .rst2        (rst2),
        .cal         (cal),
        .force_dac   (force_dac),
        .trim        (trim),
        .valid       (valid),
        .data        (data),
        .data_strobe (data_strobe)
    );

endmodule
