`timescale 1ns / 1ps

module furca_logic_bench;

    localparam real PERIOD = 125.0;
    localparam real SAMPLE = 10.0;
    localparam real EDGE_WINDOW = 2.0;
    localparam real WIDTH_TOLERANCE = 0.001;
    localparam real FULL_SCALE = 1.0e-6;
    localparam real K1_NOMINAL_MV = 50.0;
    localparam real BANK_STEP = 0.024;
    localparam real VALID_LIMIT = 12000.0;
    localparam int SYNC_EDGES = 2;
    localparam int BIAS_EDGES = 16;
    localparam int STEP_EDGES = 11;
    localparam int FORCE_EDGES = 8;
    localparam int SETTLE_EDGES = 16;
    localparam int WORD_EDGES = 64;
    localparam int FULL_WORD = 4096;
    localparam int HISTORY = 256;
    localparam int PRINTED_FAILURES = 40;

    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic enable = 1'b0;
    real iin = 0.0;

    logic        bit_out;
    logic        valid;
    logic [12:0] data;
    logic        data_strobe;
    logic [3:0]  trim;

    furca_model_top top (
        .clk         (clk),
        .enable      (enable),
        .iin         (iin),
        .bit_out     (bit_out),
        .valid       (valid),
        .data        (data),
        .data_strobe (data_strobe),
        .trim        (trim)
    );

    wire en        = top.logic_top.en;
    wire rst1      = top.logic_top.rst1;
    wire rst2      = top.logic_top.rst2;
    wire cal       = top.logic_top.cal;
    wire force_dac = top.logic_top.force_dac;
    wire dec       = top.logic_top.dec;

    always begin
        #(PERIOD / 2.0);
        if (clock_running) clk = !clk;
    end

    // history of every rising edge
    int      edge_count = 0;
    logic    bit_history [HISTORY];
    logic    dec_history [HISTORY];
    realtime edge_time [HISTORY];

    always @(posedge clk) begin
        edge_count = edge_count + 1;
        bit_history[edge_count % HISTORY] = bit_out;
        dec_history[edge_count % HISTORY] = dec;
        edge_time[edge_count % HISTORY] = $realtime;
    end

    // dac pulses
    int      dac_rises = 0;
    realtime rise_time = 0.0;
    realtime fall_time = 0.0;

    always @(posedge bit_out) begin
        dac_rises = dac_rises + 1;
        rise_time = $realtime;
    end

    always @(negedge bit_out) fall_time = $realtime;

    int      checks = 0;
    int      failures = 0;
    string   scenario = "power-up";
    int      light_edge = -1;
    real     light_level = 0.0;
    int      valid_edge = 0;
    int      last_strobe = 0;
    realtime enable_time = 0.0;

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            if (failures <= PRINTED_FAILURES)
                $display("fail at %0.1f ns, %s: %s", $realtime, scenario, what);
        end
    endtask

    // The light change scheduled for an edge is applied here, so that it lands inside
    // whichever phase of the wake the scenario aims at.
    task automatic next_edge;
        @(posedge clk);
        #(SAMPLE);
        if (edge_count == light_edge) iin = light_level;
    endtask

    // k1 at code 7 such that the ramp at the ideal code is eight nominal steps
    task automatic set_plant(input real ideal_code);
        top.model.k1_mv = K1_NOMINAL_MV * (1.0 + BANK_STEP * (ideal_code - 7.0));
    endtask

    function automatic bit expected_decision(input int code);
        real ramp_mv;
        ramp_mv = FORCE_EDGES * top.model.k1_mv / (1.0 + BANK_STEP * (code - 7.0));
        return ramp_mv > top.model.calibration_threshold_mv - top.model.calibration_offset_mv;
    endfunction

    function automatic int expected_word(input int last_edge);
        int sum;
        sum = 0;
        for (int offset = 0; offset < 2 * WORD_EDGES - 1; offset++) begin
            if (bit_history[(last_edge - offset) % HISTORY] === 1'b1)
                sum = sum + ((offset < WORD_EDGES) ? offset + 1 : 2 * WORD_EDGES - 1 - offset);
        end
        return sum;
    endfunction

    function automatic real abs_real(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    task automatic expect_power_down(input string where);
        check(en === 1'b0, {"en low ", where});
        check(rst1 === 1'b1, {"rst1 high ", where});
        check(rst2 === 1'b1, {"rst2 high ", where});
        check(cal === 1'b0, {"cal low ", where});
        check(force_dac === 1'b0, {"force_dac low ", where});
        check(trim === 4'd7, {"trim at code 7 ", where});
        check(valid === 1'b0, {"valid low ", where});
        check(data === 13'd0, {"data cleared ", where});
        check(data_strobe === 1'b0, {"data_strobe low ", where});
    endtask

    task automatic expect_bias(input string where);
        check(en === 1'b1, {"en high ", where});
        check(rst1 === 1'b1, {"rst1 high ", where});
        check(rst2 === 1'b1, {"rst2 high ", where});
        check(cal === 1'b0, {"cal low ", where});
        check(force_dac === 1'b0, {"force_dac low ", where});
        check(trim === 4'd7, {"trim at code 7 ", where});
        check(valid === 1'b0, {"valid low ", where});
    endtask

    // enable falls without a clock edge
    task automatic power_down(input string where);
        enable = 1'b0;
        #1;
        expect_power_down({"at once after enable falls ", where});
        repeat (3) next_edge;
        expect_power_down({"with enable held low ", where});
    endtask

    // enable rises rise_phase after a rising edge and the sequence is followed to valid
    task automatic wake(input int expected_code, input real rise_phase);
        int  trial;
        int  trial_bit;
        int  resolved;
        int  start;
        int  rises;
        int  release_edge;
        bit  decision;
        real rise_expected;

        @(posedge clk);
        #(rise_phase);
        enable = 1'b1;
        enable_time = $realtime;

        // enable synchroniser
        next_edge;
        check(en === 1'b0, "en low at the first edge after enable rises");
        check(rst1 === 1'b1 && rst2 === 1'b1 && cal === 1'b0, "analog held at the first edge");
        next_edge;
        check(en === 1'b1, "en high at the second edge after enable rises");

        // bias wait
        for (int count = 1; count < BIAS_EDGES; count++) begin
            next_edge;
            expect_bias($sformatf("at bias edge %0d", count));
        end
        next_edge;
        check(cal === 1'b1, "cal high 16 edges after en");

        // successive approximation
        trial_bit = 8;
        trial = 8;
        for (int step = 0; step < 4; step++) begin
            start = edge_count;
            rises = dac_rises;
            check(trim === trial, $sformatf("trial code %0d at edge 0 of step %0d, trim %0d", trial, step, trim));
            check(rst1 === 1'b1, $sformatf("rst1 high at edge 0 of step %0d", step));
            check(rst2 === 1'b1, $sformatf("rst2 high at edge 0 of step %0d", step));
            check(force_dac === 1'b0, $sformatf("force_dac low at edge 0 of step %0d", step));
            check(cal === 1'b1, $sformatf("cal high at edge 0 of step %0d", step));

            for (int step_edge = 1; step_edge < STEP_EDGES; step_edge++) begin
                next_edge;
                check(rst1 === 1'b0, $sformatf("rst1 low at edge %0d of step %0d", step_edge, step));
                check(force_dac === (step_edge <= FORCE_EDGES),
                      $sformatf("force_dac %0d at edge %0d of step %0d", step_edge <= FORCE_EDGES, step_edge, step));
                check(rst2 === 1'b1 && cal === 1'b1 && en === 1'b1 && valid === 1'b0,
                      $sformatf("rst2, cal, en and valid held at edge %0d of step %0d", step_edge, step));
                check(trim === trial, $sformatf("trim held at edge %0d of step %0d", step_edge, step));
            end

            // decision at edge 11, which is edge 0 of the next step
            next_edge;
            decision = dec_history[edge_count % HISTORY];
            check(decision === expected_decision(trial),
                  $sformatf("decision %0d at code %0d of step %0d", decision, trial, step));

            // eight DAC periods, falling edge to falling edge
            rise_expected = edge_time[(start + 1) % HISTORY] + PERIOD / 2.0;
            check(dac_rises - rises == 1, $sformatf("one DAC pulse in step %0d, %0d seen", step, dac_rises - rises));
            check(rise_time >= rise_expected && rise_time <= rise_expected + EDGE_WINDOW,
                  $sformatf("DAC pulse of step %0d starts at the falling edge after edge 1", step));
            check(abs_real(fall_time - rise_time - FORCE_EDGES * PERIOD) <= WIDTH_TOLERANCE,
                  $sformatf("DAC pulse of step %0d lasts %0.3f ns", step, fall_time - rise_time));

            resolved = decision ? trial : (trial & ~trial_bit);
            if (step < 3) begin
                trial_bit = trial_bit >> 1;
                trial = resolved | trial_bit;
            end else begin
                trial = resolved;
            end
            check(trim === trial, $sformatf("code %0d after the decision of step %0d, trim %0d", trial, step, trim));
        end

        // final code and one-cycle reset
        check(trim === expected_code, $sformatf("final code %0d against %0d", trim, expected_code));
        check(cal === 1'b0, "cal low with the final code");
        check(force_dac === 1'b0, "force_dac low with the final code");
        check(rst1 === 1'b1 && rst2 === 1'b1, "both integrators in reset with the final code");
        check(valid === 1'b0, "valid low with the final code");
        next_edge;
        release_edge = edge_count;
        check(rst1 === 1'b0 && rst2 === 1'b0, "rst1 and rst2 released at the same edge");
        check(trim === expected_code, "final code held at release");

        // settling
        for (int count = 1; count < SETTLE_EDGES; count++) begin
            next_edge;
            check(valid === 1'b0, $sformatf("valid low at settling edge %0d", count));
            check(rst1 === 1'b0 && rst2 === 1'b0 && cal === 1'b0 && force_dac === 1'b0,
                  $sformatf("loop running at settling edge %0d", count));
            check(trim === expected_code, $sformatf("final code held at settling edge %0d", count));
        end
        next_edge;
        check(valid === 1'b1, "valid high 16 edges after release");
        check(data_strobe === 1'b0, "no word with valid");
        valid_edge = edge_count;
        last_strobe = valid_edge + WORD_EDGES;
        check(valid_edge - release_edge == SETTLE_EDGES, "valid 16 edges after release");
        check($realtime - SAMPLE - enable_time <= VALID_LIMIT,
              $sformatf("enable to valid %0.1f ns", $realtime - SAMPLE - enable_time));
    endtask

    // words after valid, each against the sum of the bit stream
    task automatic convert(input int words, input int settle_words, input int tolerance);
        int seen;
        int target;
        seen = 0;
        while (seen < words) begin
            next_edge;
            check(valid === 1'b1 && en === 1'b1, "valid and en held while converting");
            check(rst1 === 1'b0 && rst2 === 1'b0 && cal === 1'b0 && force_dac === 1'b0,
                  "loop running while converting");
            check(dec === bit_out, "decision to the logic equals the bit at the DACs");
            if (edge_count - last_strobe == WORD_EDGES) begin
                check(data_strobe === 1'b1, $sformatf("word %0d strobed 64 edges after the last", seen));
                check(data === expected_word(edge_count),
                      $sformatf("word %0d is %0d against %0d from the bit stream", seen, data, expected_word(edge_count)));
                if (seen >= settle_words && tolerance >= 0) begin
                    target = $rtoi(FULL_WORD * iin / FULL_SCALE + 0.5);
                    if (target > FULL_WORD) target = FULL_WORD;
                    if (target < 0) target = 0;
                    check(data >= target - tolerance && data <= target + tolerance,
                          $sformatf("word %0d is %0d at %0.3f uA", seen, data, iin * 1e6));
                end
                last_strobe = edge_count;
                seen = seen + 1;
            end else begin
                check(data_strobe === 1'b0, "no strobe between words");
            end
        end
    endtask

    // drop enable while force_dac is high in a calibration step
    task automatic drop_in_step(input int step, input int step_edge);
        @(posedge clk);
        #(30.0);
        enable = 1'b1;
        repeat (SYNC_EDGES + BIAS_EDGES + step * STEP_EDGES + step_edge) next_edge;
        check(cal === 1'b1 && force_dac === 1'b1, $sformatf("in the DAC pulse of step %0d before enable falls", step));
        #(20.0);
        power_down($sformatf("in step %0d", step));
    endtask

    initial begin
        enable = 1'b0;
        iin = 0.5e-6;
        #(3.0 * PERIOD + 20.0);
        expect_power_down("from power-up");

        // codes at both ends, in the middle and between codes
        scenario = "ideal code 7";
        set_plant(7.0);
        wake(7, 30.0);
        convert(3, 1, 82);
        power_down("after converting");

        scenario = "ideal code 8";
        set_plant(8.0);
        iin = 0.125e-6;
        wake(8, 1.0);
        convert(3, 1, 82);
        power_down("after converting");

        scenario = "ideal code 0";
        set_plant(0.0);
        iin = 0.875e-6;
        wake(0, PERIOD - 1.0);
        convert(3, 1, 82);
        power_down("after converting");

        scenario = "ideal code 15";
        set_plant(15.0);
        iin = 0.5e-6;
        wake(15, PERIOD / 2.0);
        convert(3, 1, 82);
        power_down("after converting");

        scenario = "ideal code 3.25";
        set_plant(3.25);
        wake(3, 70.0);
        convert(2, 1, 82);
        power_down("after converting");

        scenario = "ideal code 11.75";
        set_plant(11.75);
        wake(12, 100.0);
        convert(2, 1, 82);
        power_down("after converting");

        scenario = "ideal code 12.4";
        set_plant(12.4);
        wake(12, 45.0);
        power_down("after valid");

        scenario = "ideal code 5.6";
        set_plant(5.6);
        wake(6, 45.0);
        power_down("after valid");

        // enable drops in the middle of a step, then a whole wake
        scenario = "enable dropped in step 2";
        set_plant(9.0);
        drop_in_step(2, 5);
        wake(9, 30.0);
        convert(1, 0, -1);
        power_down("after converting");

        // light changes during calibration, which the parked input must not see
        scenario = "light changed during calibration";
        set_plant(6.0);
        iin = 0.0;
        light_edge = edge_count + SYNC_EDGES + BIAS_EDGES + 2 * STEP_EDGES + 4;
        light_level = 0.9e-6;
        wake(6, 30.0);
        light_edge = -1;
        convert(2, 1, 82);

        // overload, long enough for the decimator's integrators to wrap, then back within range
        scenario = "overload";
        iin = 1.5e-6;
        convert(140, 2, 8);
        iin = 0.5e-6;
        convert(6, 2, 8);

        // enable falls with the clock stopped high, then low
        scenario = "clock stopped high";
        @(posedge clk);
        #1;
        clock_running = 1'b0;
        #(2.0 * PERIOD);
        enable = 1'b0;
        #1;
        expect_power_down("with the clock stopped high");
        #(2.0 * PERIOD);
        expect_power_down("after two periods with the clock stopped high");
        clock_running = 1'b1;

        scenario = "clock stopped low";
        set_plant(7.0);
        wake(7, 30.0);
        @(negedge clk);
        #1;
        clock_running = 1'b0;
        #(2.0 * PERIOD);
        enable = 1'b0;
        #1;
        expect_power_down("with the clock stopped low");
        #(2.0 * PERIOD);
        expect_power_down("after two periods with the clock stopped low");
        clock_running = 1'b1;

        // enable low for part of one period while converting
        scenario = "enable pulsed low";
        wake(7, 30.0);
        convert(1, 0, -1);
        #(20.0);
        enable = 1'b0;
        #(1.0);
        expect_power_down("during a short low pulse of enable");
        #(20.0);
        wake(7, 30.0);
        convert(2, 1, 82);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
