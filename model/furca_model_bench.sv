`timescale 1ns / 1fs

module furca_model_bench;

    real    period_ns = 125.0;
    real    offset_ua = 0.5;
    real    amplitude_ua = 0.25;
    integer cycles = 23;
    integer record_periods = 16384;
    integer words_shown = 4;
    string  parameters;
    string  record_path;

    logic        clk;
    logic        enable;
    real         iin;
    logic        bit_out;
    logic        valid;
    logic [12:0] data;
    logic        data_strobe;
    logic [3:0]  trim;

    integer record;
    integer period_count;
    integer words_seen;
    real    time_start;

    furca_model_top dut (
        .clk         (clk),
        .enable      (enable),
        .iin         (iin),
        .bit_out     (bit_out),
        .valid       (valid),
        .data        (data),
        .data_strobe (data_strobe),
        .trim        (trim)
    );

    initial begin
        clk = 1'b0;
        forever #(period_ns / 2.0) clk = ~clk;
    end

    // photocurrent, a sine about the offset that starts with the record
    always @(posedge clk) begin
        if (valid)
            iin = 1e-6 * (offset_ua + amplitude_ua
                  * $sin(6.283185307179586 * cycles * ($realtime - time_start) / (period_ns * record_periods)));
        else
            iin = 1e-6 * offset_ua;
    end

    initial begin
        if ($value$plusargs("parameters=%s", parameters))
            dut.model.load_parameters(parameters);
        if (!$value$plusargs("record=%s", record_path))
            record_path = "model_bits.txt";
        void'($value$plusargs("offset_ua=%f", offset_ua));
        void'($value$plusargs("amplitude_ua=%f", amplitude_ua));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("periods=%d", record_periods));

        enable = 1'b0;
        iin = 1e-6 * offset_ua;
        #500;
        enable = 1'b1;

        // wake
        fork
            begin
                @(posedge valid);
            end
            begin
                #20000;
                $fatal(1, "valid did not rise within 20 us");
            end
        join_any
        disable fork;
        $display("model_trim_code = %0d", trim);
        $display("t_valid_us = %.3f", ($realtime - 500.0) * 1e-3);

        // record the decisions that the decimator takes, one a period
        time_start = $realtime;
        record = $fopen(record_path, "w");
        if (record == 0)
            $fatal(1, "cannot write %s", record_path);
        for (period_count = 0; period_count < record_periods; period_count = period_count + 1) begin
            @(posedge clk);
            $fwrite(record, "%0d\n", dut.dec);
        end
        $fclose(record);
        $display("record_periods = %0d", record_periods);
        $finish;
    end

    // integrator swings over the first word's periods, from valid to its strobe, sampled every nanosecond
    real y1_low;
    real y1_high;
    real y2_low;
    real y2_high;

    initial begin
        @(posedge valid);
        y1_low = dut.model.y1;
        y1_high = y1_low;
        y2_low = dut.model.y2;
        y2_high = y2_low;
        while (!data_strobe) begin
            #1;
            if (dut.model.y1 < y1_low) y1_low = dut.model.y1;
            if (dut.model.y1 > y1_high) y1_high = dut.model.y1;
            if (dut.model.y2 < y2_low) y2_low = dut.model.y2;
            if (dut.model.y2 > y2_high) y2_high = dut.model.y2;
        end
        $display("y1_pp_mv = %.4f", (y1_high - y1_low) * 1e3);
        $display("y2_pp_mv = %.4f", (y2_high - y2_low) * 1e3);
    end

    // first words after valid
    initial begin
        words_seen = 0;
        forever begin
            @(posedge clk);
            if (data_strobe && words_seen < words_shown) begin
                words_seen = words_seen + 1;
                $display("word%0d = %0d", words_seen, data);
            end
        end
    end

endmodule
