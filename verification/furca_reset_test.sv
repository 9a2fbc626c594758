`timescale 1ns / 1ps

module furca_reset_test;

    localparam real PERIOD = 125.0;
    localparam int LAST_DROP_EDGE = 300;
    localparam int HELD_EDGES = 3;
    localparam int PRINTED_UNKNOWNS = 40;

    logic clk = 1'b0;
    logic clock_running = 1'b0;
    logic enable;
    logic dec;

    logic        en;
    logic        rst1;
    logic        rst2;
    logic        cal;
    logic        force_dac;
    logic [3:0]  trim;
    logic        valid;
    logic [12:0] data;
    logic        data_strobe;

    furca_logic dut (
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

    always begin
        #(PERIOD / 2.0);
        if (clock_running) clk = !clk;
    end

    // The decision is unknown while the analog is powered down, so that an unknown
    // input that reaches an output is caught as well.
    int seed = 7;
    always @(negedge clk or negedge en) dec <= (en === 1'b1) ? $random(seed) : 1'bx;

    int      samples = 0;
    int      unknown_outputs = 0;
    string   state = "power-up";

    task automatic count_unknown(input bit unknown, input string name);
        if (unknown) begin
            unknown_outputs = unknown_outputs + 1;
            if (unknown_outputs <= PRINTED_UNKNOWNS)
                $display("unknown %s at %0.1f ns, enable dropped %s", name, $realtime, state);
        end
    endtask

    task automatic sample;
        samples = samples + 1;
        count_unknown($isunknown(en), "en");
        count_unknown($isunknown(rst1), "rst1");
        count_unknown($isunknown(rst2), "rst2");
        count_unknown($isunknown(cal), "cal");
        count_unknown($isunknown(force_dac), "force_dac");
        count_unknown($isunknown(trim), "trim");
        count_unknown($isunknown(valid), "valid");
        count_unknown($isunknown(data), "data");
        count_unknown($isunknown(data_strobe), "data_strobe");
    endtask

    always @(clk or enable) begin
        #(1.0);
        sample;
    end

    function automatic string state_at(input int edges);
        if (edges <= 2) return $sformatf("in synchronisation, edge %0d", edges);
        if (edges < 18) return $sformatf("in bias, edge %0d", edges);
        if (edges < 62) return $sformatf("in calibration step %0d, edge %0d", (edges - 18) / 11, (edges - 18) % 11);
        if (edges == 62) return "with the final code";
        if (edges == 63) return "at release";
        if (edges < 79) return $sformatf("in settling, edge %0d", edges);
        return $sformatf("while running, edge %0d", edges);
    endfunction

    // enable rises, runs for edges rising edges and falls delay after the last
    task automatic drop_after(input int edges, input real delay, input string phase);
        @(posedge clk);
        #(30.0);
        enable = 1'b1;
        repeat (edges) @(posedge clk);
        state = {state_at(edges), phase};
        #(delay);
        enable = 1'b0;
        repeat (HELD_EDGES) @(posedge clk);
    endtask

    // the clock stops high before enable falls
    task automatic drop_stopped(input int edges);
        @(posedge clk);
        #(30.0);
        enable = 1'b1;
        repeat (edges) @(posedge clk);
        state = {state_at(edges), ", clock stopped"};
        #(1.0);
        clock_running = 1'b0;
        #(PERIOD);
        enable = 1'b0;
        #(PERIOD);
        clock_running = 1'b1;
        repeat (HELD_EDGES) @(posedge clk);
    endtask

    initial begin
        enable = 1'b0;

        // power-up with enable low, first without a clock
        #(3.0 * PERIOD);
        clock_running = 1'b1;
        repeat (HELD_EDGES) @(posedge clk);

        // every edge of the wake and the first words
        for (int edges = 1; edges <= LAST_DROP_EDGE; edges++) begin
            drop_after(edges, 0.0, ", at the rising edge");
            drop_after(edges, 20.0, ", clock high");
            drop_after(edges, 80.0, ", clock low");
            drop_stopped(edges);
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
