`timescale 1ns / 1fs

module furca_model (
    input  logic       clk,
    input  logic       en,
    input  logic       rst1,
    input  logic       rst2,
    input  logic       cal,
    input  logic       force_dac,
    input  logic [3:0] trim,
    input  real        iin,
    output logic       dec,
    output logic       bit_out,
    output real        y1,
    output real        y2
);

    // loop parameters at trim code 7
    real period                   = 125e-9;
    real full_scale               = 1e-6;
    real k1_mv                    = 50.0;
    real k2                       = 2.0;
    real b_mv                     = 200.0;
    real c                        = 1.0;
    real g                        = 8e-4;
    real pole1_mhz                = 40.0;
    real pole2_mhz                = 40.0;
    real pole3_mhz                = 40.0;
    real offset_uv                = 0.0;
    real calibration_threshold_mv = 395.0;
    real calibration_offset_mv    = 0.0;
    real pulse_error_ps           = 0.0;
    real one_error_ps             = 0.0;
    real swing_low_mv             = -550.0;
    real swing_high_mv            = 950.0;

    // DAC edge delay after the falling clock edge against the comparator input at the rising edge
    localparam integer TABLE_LIMIT = 64;
    real    table_input_uv [0:TABLE_LIMIT-1];
    real    table_delay_ps [0:TABLE_LIMIT-1];
    integer table_size;

    localparam integer SUBSTEPS = 32;
    localparam real    NOMINAL_K1_MV = 50.0;
    localparam real    BANK_STEP = 0.024;

    // loop state in V about vcm: x1 and x2 are the ideal integrators, y1, y2 and y3 the OTA outputs
    real x1;
    real x2;
    real y3;
    real cmp;
    real time_last;
    real decision_input;
    logic decision;

    // DAC levels, and the one edge that the retiming latch has scheduled
    // DAC2 and the direct DAC switch together
    logic main_level;
    logic second_level;
    logic edge_pending;
    real  edge_time;
    logic edge_main;
    logic edge_second;

    initial begin
        table_size = 0;
        add_delay(-100000.0, 600.0);
        add_delay(-10.0, 600.0);
        add_delay(10.0, 600.0);
        add_delay(100000.0, 600.0);
        x1 = 0.0;
        x2 = 0.0;
        y1 = 0.0;
        y2 = 0.0;
        y3 = 0.0;
        cmp = 0.0;
        time_last = 0.0;
        decision = 1'b0;
        decision_input = 0.0;
        dec = 1'b0;
        bit_out = 1'b0;
        main_level = 1'b0;
        second_level = 1'b0;
        edge_pending = 1'b0;
    end

    task automatic add_delay(input real input_uv, input real delay_ps);
        if (table_size >= TABLE_LIMIT)
            $fatal(1, "furca_model: more than %0d delay lines", TABLE_LIMIT);
        table_input_uv[table_size] = input_uv;
        table_delay_ps[table_size] = delay_ps;
        table_size = table_size + 1;
    endtask

    task automatic load_parameters(input string path);
        integer file;
        integer count;
        integer line_number;
        logic   table_read;
        string  line;
        string  name;
        string  rest;
        real    value;
        real    delay_ps;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "furca_model: cannot open %s", path);
        line_number = 0;
        table_read = 1'b0;
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            line_number = line_number + 1;
            name = "";
            count = $sscanf(line, "%s", name);
            if (count < 1 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;

            if (name == "delay") begin
                count = $sscanf(line, "%s %f %f %s", name, value, delay_ps, rest);
                if (count != 3)
                    $fatal(1, "furca_model: %s line %0d does not parse: %s", path, line_number, line);
                if (!table_read) begin
                    table_size = 0;
                    table_read = 1'b1;
                end
                add_delay(value, delay_ps);
                continue;
            end

            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count != 2)
                $fatal(1, "furca_model: %s line %0d does not parse: %s", path, line_number, line);
            // Icarus compares strings wrongly in a case statement, so the names are tested in turn.
            if (name == "period") period = value;
            else if (name == "full_scale") full_scale = value;
            else if (name == "k1_mv") k1_mv = value;
            else if (name == "k2") k2 = value;
            else if (name == "b_mv") b_mv = value;
            else if (name == "c") c = value;
            else if (name == "g") g = value;
            else if (name == "pole1_mhz") pole1_mhz = value;
            else if (name == "pole2_mhz") pole2_mhz = value;
            else if (name == "pole3_mhz") pole3_mhz = value;
            else if (name == "offset_uv") offset_uv = value;
            else if (name == "calibration_threshold_mv") calibration_threshold_mv = value;
            else if (name == "calibration_offset_mv") calibration_offset_mv = value;
            else if (name == "pulse_error_ps") pulse_error_ps = value;
            else if (name == "one_error_ps") one_error_ps = value;
            else if (name == "swing_low_mv") swing_low_mv = value;
            else if (name == "swing_high_mv") swing_high_mv = value;
            else $fatal(1, "furca_model: %s line %0d has an unknown name %s", path, line_number, name);
        end
        $fclose(file);
        check_table();
    endtask

    // both signs must be present, each in increasing magnitude
    task automatic check_table;
        integer i;
        logic   negative_seen;
        logic   positive_seen;
        negative_seen = 1'b0;
        positive_seen = 1'b0;
        for (i = 0; i < table_size; i = i + 1) begin
            if (table_input_uv[i] < 0.0) negative_seen = 1'b1;
            else if (table_input_uv[i] > 0.0) positive_seen = 1'b1;
            else $fatal(1, "furca_model: a delay line has an input of zero");
            if (i > 0 && table_input_uv[i] <= table_input_uv[i-1])
                $fatal(1, "furca_model: delay lines must rise in input");
        end
        if (!negative_seen || !positive_seen)
            $fatal(1, "furca_model: the delay table needs inputs of both signs");
    endtask

    function automatic real magnitude_of(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // delay in ps, interpolated in log |input| between the lines of the input's sign and held beyond them
    function automatic real delay_ps(input real input_v);
        integer i;
        integer smallest;
        integer largest;
        real    magnitude;
        real    low;
        real    high;
        logic   negative;
        negative = input_v < 0.0;
        magnitude = magnitude_of(input_v) * 1e6;
        smallest = -1;
        largest = -1;
        for (i = 0; i < table_size; i = i + 1) begin
            if ((table_input_uv[i] < 0.0) == negative) begin
                if (smallest < 0 || magnitude_of(table_input_uv[i]) < magnitude_of(table_input_uv[smallest])) smallest = i;
                if (largest < 0 || magnitude_of(table_input_uv[i]) > magnitude_of(table_input_uv[largest])) largest = i;
            end
        end
        if (magnitude <= magnitude_of(table_input_uv[smallest])) return table_delay_ps[smallest];
        if (magnitude >= magnitude_of(table_input_uv[largest])) return table_delay_ps[largest];
        for (i = 0; i + 1 < table_size; i = i + 1) begin
            low = magnitude_of(table_input_uv[i]);
            high = magnitude_of(table_input_uv[i+1]);
            if ((table_input_uv[i] < 0.0) == negative && (table_input_uv[i+1] < 0.0) == negative
                    && magnitude >= (low < high ? low : high) && magnitude <= (low < high ? high : low))
                return table_delay_ps[i] + (table_delay_ps[i+1] - table_delay_ps[i])
                       * ($ln(magnitude) - $ln(low)) / ($ln(high) - $ln(low));
        end
        return table_delay_ps[smallest];
    endfunction

    // an OTA output cannot leave its swing, so an overload holds the state at the rail
    function automatic real limit(input real value);
        if (value < swing_low_mv * 1e-3) return swing_low_mv * 1e-3;
        if (value > swing_high_mv * 1e-3) return swing_high_mv * 1e-3;
        return value;
    endfunction

    function automatic real bank_scale(input logic [3:0] code);
        if ($isunknown(code)) return 1.0;
        return 1.0 + BANK_STEP * ($itor(code) - 7.0);
    endfunction

    // a first-order lag driven by an input that ramps from start to finish over step
    function automatic real lag(input real output_v, input real start, input real finish, input real step, input real pole_mhz);
        real tau;
        real slope;
        real decay;
        tau = 1.0 / (6.283185307179586 * pole_mhz * 1e6);
        slope = (finish - start) / step;
        decay = $exp(-step / tau);
        return finish - tau * slope + (output_v - start + tau * slope) * decay;
    endfunction

    // time in s within from..to during which a DAC sat at 1, given its level and the scheduled edge
    function automatic real on_time(input logic level, input logic next_level, input real from, input real to);
        if (edge_pending && edge_time <= to) begin
            if (edge_time <= from) return next_level ? to - from : 0.0;
            return (level ? edge_time - from : 0.0) + (next_level ? to - edge_time : 0.0);
        end
        return level ? to - from : 0.0;
    endfunction

    task automatic advance(input real time_now);
        real  step;
        real  scale1;
        real  scale2;
        real  capacitor_k1;
        real  main_on;
        real  second_on;
        real  main_charge;
        real  x1_start;
        real  x2_start;
        real  y1_start;
        real  y2_start;
        logic main_rises;

        step = time_now - time_last;
        if (step <= 0.0) return;
        scale1 = bank_scale(trim);
        scale2 = bank_scale(trim);

        // The ramp that measures k1 carries the DAC's own charge errors, so they are divided out
        // here and put back in the DAC's charge.
        capacitor_k1 = k1_mv * 1e-3 / (1.0 + one_error_ps * 1e-12 / period + pulse_error_ps * 1e-12 / (8.0 * period));

        // main DAC charge, with the per-one error spread over each one and the per-pulse error at its rise
        main_on = on_time(main_level, edge_main, time_last, time_now);
        second_on = on_time(second_level, edge_second, time_last, time_now);
        main_rises = edge_pending && edge_time <= time_now && !main_level && edge_main;
        main_charge = full_scale * (1.0 + one_error_ps * 1e-12 / period) * main_on;
        if (main_rises) main_charge = main_charge + full_scale * pulse_error_ps * 1e-12;

        if (edge_pending && edge_time <= time_now) begin
            main_level = edge_main;
            second_level = edge_second;
            edge_pending = 1'b0;
        end

        // integrator 1, with the photocurrent parked in calibration
        x1_start = x1;
        y1_start = y1;
        if (!en || rst1) begin
            x1 = 0.0;
            y1 = 0.0;
        end else begin
            x1 = x1 + capacitor_k1 / scale1 / (full_scale * period) * ((cal ? 0.0 : iin) * step - main_charge)
                 + g / (k2 * period * scale1) * y3 * step;
            x1 = limit(x1);
            y1 = limit(lag(y1, x1_start, x1, step, pole1_mhz));
        end

        // integrator 2, with DAC2 centred
        x2_start = x2;
        y2_start = y2;
        if (!en || rst2) begin
            x2 = 0.0;
            y2 = 0.0;
        end else begin
            x2 = x2 - k2 / scale2 / period * 0.5 * (y1_start + y1) * step
                 + b_mv * 1e-3 / scale2 / period * (second_on - 0.5 * step);
            x2 = limit(x2);
            y2 = limit(lag(y2, x2_start, x2, step, pole2_mhz));
        end

        // resonator inverter, whose sign is folded into g
        y3 = en ? lag(y3, y2_start, y2, step, pole3_mhz) : 0.0;

        // direct DAC into the comparator node, centred
        cmp = y2 + c * NOMINAL_K1_MV * 1e-3 * (second_level ? 1.0 : -1.0);

        time_last = time_now;
    endtask

    // sub-steps
    always begin
        #(period * 1e9 / SUBSTEPS);
        advance($realtime * 1e-9);
    end

    // comparator at the rising edge, a decision of 1 when its input lies below the trip point
    always @(posedge clk) begin
        advance($realtime * 1e-9);
        if (!en) begin
            decision = 1'b0;
            decision_input = 0.0;
        end else if (cal) begin
            decision_input = y1 + (calibration_threshold_mv - calibration_offset_mv) * 1e-3;
            decision = decision_input < 0.0;
        end else begin
            decision_input = cmp - offset_uv * 1e-6;
            decision = decision_input < 0.0;
        end
    end

    // retiming latches at the falling edge
    // In calibration the DAC latch takes force_dac, DAC2 and the direct DAC stay at their dumps, and
    // the edge takes the table's delay for the largest input of its sign.
    always @(negedge clk) begin
        logic next_main;
        logic next_second;
        real  delay;
        advance($realtime * 1e-9);
        dec <= en ? decision : 1'b0;
        next_main = en && (cal ? force_dac : decision);
        next_second = en && !cal && decision;
        if (cal || !en) delay = delay_ps(next_main ? -1.0 : 1.0);
        else delay = delay_ps(decision_input);
        if (next_main != main_level || next_second != second_level) begin
            edge_pending = 1'b1;
            edge_time = $realtime * 1e-9 + delay * 1e-12;
            edge_main = next_main;
            edge_second = next_second;
            bit_out <= #(delay * 1e-3) next_main;
        end
    end

endmodule
