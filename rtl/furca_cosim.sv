`timescale 1ns / 1ps

module furca_cosim (
    input  logic [2:0]  inputs,
    output logic [23:0] outputs
);

    logic        en;
    logic        rst1;
    logic        rst2;
    logic        cal;
    logic        force_dac;
    logic [3:0]  trim;
    logic        valid;
    logic [12:0] data;
    logic        data_strobe;

    furca_logic logic_top (
        .clk         (inputs[2]),
        .enable      (inputs[1]),
        .dec         (inputs[0]),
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

    assign outputs = {en, rst1, rst2, cal, force_dac, trim, valid, data_strobe, data};

endmodule
