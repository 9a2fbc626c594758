module furca_sinc2 (
    input  logic        clk,
    input  logic        enable,
    input  logic        running,
    input  logic        bit_in,
    output logic [12:0] data,
    output logic        data_strobe
);

    // The first comb sample falls on the edge that raises valid, 16 cycles
    // after release, so the first full window covers the 128 cycles after valid.
    localparam logic [5:0] COMB_PHASE = 6'd15;

    logic [5:0]  phase;
    logic [1:0]  combs_seen;
    logic [12:0] sum1;
    logic [12:0] sum2;
    logic [12:0] sum1_next;
    logic [12:0] sum2_next;
    logic [12:0] sum2_last;
    logic [12:0] diff1;
    logic [12:0] diff1_last;
    logic [12:0] diff2;

    // integrators wrap modulo 2^13, which the combs undo
    assign sum1_next = sum1 + {12'd0, bit_in};
    assign sum2_next = sum2 + sum1_next;
    assign diff1     = sum2_next - sum2_last;
    assign diff2     = diff1 - diff1_last;

    always_ff @(posedge clk or negedge enable) begin
        if (!enable) begin
            phase       <= 6'd0;
            combs_seen  <= 2'd0;
            sum1        <= 13'd0;
            sum2        <= 13'd0;
            sum2_last   <= 13'd0;
            diff1_last  <= 13'd0;
            data        <= 13'd0;
            data_strobe <= 1'b0;
        end else if (!running) begin
            phase       <= 6'd0;
            combs_seen  <= 2'd0;
            sum1        <= 13'd0;
            sum2        <= 13'd0;
            sum2_last   <= 13'd0;
            diff1_last  <= 13'd0;
            data_strobe <= 1'b0;
        end else begin
            sum1        <= sum1_next;
            sum2        <= sum2_next;
            phase       <= phase + 6'd1;
            data_strobe <= 1'b0;

            // decimate by 64
            if (phase == COMB_PHASE) begin
                sum2_last  <= sum2_next;
                diff1_last <= diff1;
                if (combs_seen == 2'd2) begin
                    data        <= diff2;
                    data_strobe <= 1'b1;
                end else begin
                    combs_seen <= combs_seen + 2'd1;
                end
            end
        end
    end

endmodule
