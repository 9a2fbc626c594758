module furca_logic (
    input  logic        clk,
    input  logic        enable,
    input  logic        dec,
    output logic        en,
    output logic        rst1,
    output logic        rst2,
    output logic        cal,
    output logic        force_dac,
    output logic [3:0]  trim,
    output logic        valid,
    output logic [12:0] data,
    output logic        data_strobe
);

    logic running;

    furca_ctrl ctrl (
        .clk       (clk),
        .enable    (enable),
        .dec       (dec),
        .en        (en),
        .rst1      (rst1),
        .rst2      (rst2),
        .cal       (cal),
        .force_dac (force_dac),
        .trim      (trim),
        .valid     (valid),
        .running   (running)
    );

    furca_sinc2 sinc2 (
        .clk         (clk),
        .enable      (enable),
        .running     (running),
        .bit_in      (dec),
        .data        (data),
        .data_strobe (data_strobe)
    );

endmodule
