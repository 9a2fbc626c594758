module furca_ctrl (
    input  logic       clk,
    input  logic       enable,
    input  logic       dec,
    output logic       en,
    output logic       rst1,
    output logic       rst2,
    output logic       cal,
    output logic       force_dac,
    output logic [3:0] trim,
    output logic       valid,
    output logic       running
);

    typedef enum logic [2:0] {
        BIAS,
        CALIBRATE,
        RELEASE,
        SETTLE,
        RUN
    } state_t;

    logic [1:0] sync;
    logic       released;
    state_t     state;
    logic [3:0] count;
    logic [3:0] step_edge;
    logic [3:0] trial_bit;
    logic [3:0] resolved;

    // enable synchroniser
    // Both flops clear asynchronously so that the analog powers down even
    // when clk stops in the cycle that enable falls.
    always_ff @(posedge clk or negedge enable) begin
        if (!enable) sync <= 2'b00;
        else         sync <= {sync[0], 1'b1};
    end

    assign released = sync[1];
    assign en       = released;

    // keep the trial bit if the ramp passed the threshold
    assign resolved = dec ? trim : (trim & ~trial_bit);

    always_ff @(posedge clk or negedge enable) begin
        if (!enable) begin
            state     <= BIAS;
            count     <= 4'd0;
            step_edge <= 4'd0;
            trial_bit <= 4'b1000;
            trim      <= 4'd7;
            rst1      <= 1'b1;
            rst2      <= 1'b1;
            cal       <= 1'b0;
            force_dac <= 1'b0;
            valid     <= 1'b0;
            running   <= 1'b0;
        end else if (released) begin
            case (state)

                // bias, dac mirror and divider settling
                BIAS: begin
                    if (count == 4'd15) begin
                        state     <= CALIBRATE;
                        trim      <= 4'b1000;
                        trial_bit <= 4'b1000;
                        cal       <= 1'b1;
                        step_edge <= 4'd1;
                    end
                    count <= count + 4'd1;
                end

                // successive approximation, 11 edges a step
                CALIBRATE: begin
                    case (step_edge)
                        4'd0: begin
                            rst1 <= 1'b1;
                            if (trial_bit == 4'b0001) begin
                                trim  <= resolved;
                                cal   <= 1'b0;
                                state <= RELEASE;
                            end else begin
                                trim      <= resolved | (trial_bit >> 1);
                                trial_bit <= trial_bit >> 1;
                            end
                        end
                        4'd1: begin
                            rst1      <= 1'b0;
                            force_dac <= 1'b1;
                        end
                        4'd9: force_dac <= 1'b0;
                        default: ;
                    endcase
                    step_edge <= (step_edge == 4'd10) ? 4'd0 : step_edge + 4'd1;
                end

                // both integrators leave reset together
                RELEASE: begin
                    rst1    <= 1'b0;
                    rst2    <= 1'b0;
                    running <= 1'b1;
                    count   <= 4'd0;
                    state   <= SETTLE;
                end

                SETTLE: begin
                    if (count == 4'd15) begin
                        valid <= 1'b1;
                        state <= RUN;
                    end
                    count <= count + 4'd1;
                end

                default: ;
            endcase
        end
    end

endmodule
