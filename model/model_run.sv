// Hohscal model runner

`timescale 1ns / 1fs

module model_run #(
    parameter real CB_FARAD = 2.0e-12,
    parameter real VBIAS_VOLT = 0.5,
    parameter real GAIN_UNIT = 1.0,
    parameter real GAIN_TWO_THIRDS = 2.0/3.0,
    parameter real GAIN_ONE_THIRD = 1.0/3.0,
    parameter real TAU_SECOND = 2.0e-6,
    parameter real STARTUP_SECOND = 30.0e-6,
    parameter real HOLD_FARAD = 20.0e-12,
    parameter real PASS_GATE_VOLT = 0.69,
    parameter real PASS_CURRENT_AMPERE = 10.0e-6,
    parameter real PASS_SLOPE_VOLT = 0.066,
    parameter real GATE_STOPPED_VOLT = 1.8,
    parameter real BIAS_STOPPED_VOLT = 1.6,
    parameter real SLEW_UP_VOLT_PER_SECOND = 17.0e3,
    parameter real SLEW_DOWN_VOLT_PER_SECOND = 17.0e3,
    parameter real GATE_COUPLING = 0.35,
    parameter real FILTER_SECOND = 3.5e-6,
    parameter real REFERENCE_DELAY_SECOND = 7.0e-6,
    parameter real GATE_COLD_VOLT = 1.25
);

    localparam real SECOND_IN_NS = 1.0e9;
    localparam real WINDOW_SECOND = 5.0e-6;
    localparam real SETTLE_TAUS = 20.0;
    localparam int OUTPUTS = 3;

    // Sample halfway between the model's 10 ns updates, so that no sample races an update
    localparam real SAMPLE_NS = 10.0;
    localparam real SAMPLE_PHASE_NS = 5.0;

    logic power = 1'b0;
    logic clk = 1'b0;
    logic run = 1'b0;
    wire bandgap_ok;
    real iout_unit;
    real iout_two_thirds;
    real iout_one_third;
    real first_hz;
    real second_hz;
    real gap_second;
    real event_ns;
    real unit_trace [];
    real two_thirds_trace [];
    real one_third_trace [];
    int samples;
    logic running = 1'b0;

    hohscal_model #(
        .CB_FARAD(CB_FARAD),
        .VBIAS_VOLT(VBIAS_VOLT),
        .GAIN_UNIT(GAIN_UNIT),
        .GAIN_TWO_THIRDS(GAIN_TWO_THIRDS),
        .GAIN_ONE_THIRD(GAIN_ONE_THIRD),
        .TAU_SECOND(TAU_SECOND),
        .STARTUP_SECOND(STARTUP_SECOND),
        .HOLD_FARAD(HOLD_FARAD),
        .PASS_GATE_VOLT(PASS_GATE_VOLT),
        .PASS_CURRENT_AMPERE(PASS_CURRENT_AMPERE),
        .PASS_SLOPE_VOLT(PASS_SLOPE_VOLT),
        .GATE_STOPPED_VOLT(GATE_STOPPED_VOLT),
        .BIAS_STOPPED_VOLT(BIAS_STOPPED_VOLT),
        .SLEW_UP_VOLT_PER_SECOND(SLEW_UP_VOLT_PER_SECOND),
        .SLEW_DOWN_VOLT_PER_SECOND(SLEW_DOWN_VOLT_PER_SECOND),
        .GATE_COUPLING(GATE_COUPLING),
        .FILTER_SECOND(FILTER_SECOND),
        .REFERENCE_DELAY_SECOND(REFERENCE_DELAY_SECOND),
        .GATE_COLD_VOLT(GATE_COLD_VOLT)
    ) model (
        .power(power),
        .clk(clk),
        .run(run),
        .bandgap_ok(bandgap_ok),
        .iout_unit(iout_unit),
        .iout_two_thirds(iout_two_thirds),
        .iout_one_third(iout_one_third)
    );

    // Name the outputs
    function automatic string output_name(input int index);
        case (index)
            0: return "unit";
            1: return "two_thirds";
            default: return "one_third";
        endcase
    endfunction

    // Drive a 50 % duty clock for a number of cycles
    task automatic drive_clock(input real hz, input longint cycles);
        real half_ns;
        half_ns = 0.5 * SECOND_IN_NS / hz;
        repeat (cycles) begin
            clk = 1'b1;
            #(half_ns);
            clk = 1'b0;
            #(half_ns);
        end
    endtask

    // Count the cycles that cover a span of seconds
    function automatic longint cycles_for(input real hz, input real span_second);
        return longint'($ceil(hz * span_second));
    endfunction

    // Bound the time to settle at a rate from the cold or the stopped state
    // It covers the reference's delay, C_B emptying the hold node from its
    // stopped level, a gate slew over its whole range, and the loop and the
    // gate filter settling.
    function automatic real settle_second(input real hz);
        real discharge_second;
        real gate_range;
        discharge_second = 0.0;
        if (BIAS_STOPPED_VOLT > VBIAS_VOLT)
            discharge_second = HOLD_FARAD / (hz * CB_FARAD) * $ln(BIAS_STOPPED_VOLT / VBIAS_VOLT);
        gate_range = GATE_STOPPED_VOLT > GATE_COLD_VOLT ? GATE_STOPPED_VOLT : GATE_COLD_VOLT;
        return REFERENCE_DELAY_SECOND + discharge_second + gate_range / SLEW_DOWN_VOLT_PER_SECOND
            + SETTLE_TAUS * (TAU_SECOND + FILTER_SECOND) + WINDOW_SECOND;
    endfunction

    // Write the recorded outputs to a file, one row a sample
    task automatic write_trace(input string path);
        int channel;
        channel = $fopen(path, "w");
        if (channel == 0) begin
            $display("model_run: cannot write the trace file %s", path);
            $finish;
        end
        $fdisplay(channel, "time unit two_thirds one_third");
        for (int i = 0; i < samples; i++)
            $fdisplay(channel, "%.9e %.9e %.9e %.9e", sample_ns(i) / SECOND_IN_NS,
                      unit_trace[i], two_thirds_trace[i], one_third_trace[i]);
        $fclose(channel);
    endtask

    // Record the outputs
    initial begin
        #(SAMPLE_PHASE_NS);
        while (1) begin
            if (running && samples < unit_trace.size()) begin
                unit_trace[samples] = iout_unit;
                two_thirds_trace[samples] = iout_two_thirds;
                one_third_trace[samples] = iout_one_third;
                samples++;
            end
            #(SAMPLE_NS);
        end
    end

    // Return one recorded sample of one output
    function automatic real trace(input int k, input int index);
        case (k)
            0: return unit_trace[index];
            1: return two_thirds_trace[index];
            default: return one_third_trace[index];
        endcase
    endfunction

    // Return the time of a sample
    function automatic real sample_ns(input int index);
        return SAMPLE_PHASE_NS + index * SAMPLE_NS;
    endfunction

    // Average one output over a window of time
    function automatic real window_average(input int k, input real from_ns, input real to_ns);
        real sum;
        int count;
        sum = 0.0;
        count = 0;
        for (int i = 0; i < samples; i++) begin
            if (sample_ns(i) >= from_ns && sample_ns(i) <= to_ns) begin
                sum += trace(k, i);
                count++;
            end
        end
        if (count == 0) return 0.0;
        return sum / count;
    endfunction

    // Find how long after the event one output stays within a band of its final value
    // Returns -1 when even the last sample lies outside the band.
    function automatic real settle_us(input int k, input real final_value, input real fraction);
        int first_inside;
        first_inside = -1;
        for (int i = samples - 1; i >= 0 && sample_ns(i) >= event_ns; i--) begin
            if ($abs(trace(k, i) - final_value) > fraction * $abs(final_value)) break;
            first_inside = i;
        end
        if (first_inside < 0) return -1.0;
        return (sample_ns(first_inside) - event_ns) / 1.0e3;
    endfunction

    // Print one figure
    task automatic figure(input string name, input real value);
        $display("model.%s = %.9g", name, value);
    endtask

    // Run the scenario and print its figures
    initial begin
        longint first_cycles;
        longint second_cycles;
        real end_ns;
        real final_value;
        real settle;
        logic settled;
        string trace_path;

        // Read the scenario
        if (!$value$plusargs("first_hz=%f", first_hz) || first_hz <= 0.0) begin
            $display("model_run: no positive +first_hz");
            $finish;
        end
        if (!$value$plusargs("second_hz=%f", second_hz)) second_hz = 0.0;
        if (!$value$plusargs("gap_second=%f", gap_second)) gap_second = 0.0;
        if (!$value$plusargs("trace_file=%s", trace_path)) trace_path = "";

        // Size the run by clock cycles
        first_cycles = cycles_for(first_hz, STARTUP_SECOND + settle_second(first_hz));
        second_cycles = 0;
        if (second_hz > 0.0) second_cycles = cycles_for(second_hz, settle_second(second_hz));
        end_ns = first_cycles / first_hz * SECOND_IN_NS + gap_second * SECOND_IN_NS;
        if (second_hz > 0.0) end_ns += second_cycles / second_hz * SECOND_IN_NS;
        unit_trace = new[int'(end_ns / SAMPLE_NS) + 2];
        two_thirds_trace = new[unit_trace.size()];
        one_third_trace = new[unit_trace.size()];
        samples = 0;

        // Power up with run high and settle at the first rate
        $display("model_run: %0d cycles at %g Hz", first_cycles, first_hz);
        power = 1'b1;
        run = 1'b1;
        running = 1'b1;
        event_ns = 0.0;
        drive_clock(first_hz, first_cycles);

        // Stop the clock, then run at the second rate
        if (second_hz > 0.0) begin
            for (int k = 0; k < OUTPUTS; k++)
                figure({"before_", output_name(k), "_ua"},
                       1.0e6 * window_average(k, $realtime - WINDOW_SECOND * SECOND_IN_NS, $realtime));
            if (gap_second > 0.0) begin
                $display("model_run: clock stopped for %g s", gap_second);
                #(gap_second * SECOND_IN_NS);
            end
            $display("model_run: %0d cycles at %g Hz", second_cycles, second_hz);
            event_ns = $realtime;
            drive_clock(second_hz, second_cycles);
        end
        running = 1'b0;
        #(SAMPLE_NS);

        // Report the settled outputs and their settling times
        settled = 1'b1;
        for (int k = 0; k < OUTPUTS; k++) begin
            final_value = window_average(k, $realtime - SAMPLE_NS - WINDOW_SECOND * SECOND_IN_NS, $realtime);
            figure({output_name(k), "_ua"}, 1.0e6 * final_value);
            settle = settle_us(k, final_value, 0.03);
            if (settle >= 0.0) figure({output_name(k), "_settle_3pct_us"}, settle);
            else settled = 1'b0;
            settle = settle_us(k, final_value, 0.01);
            if (settle >= 0.0) figure({output_name(k), "_settle_1pct_us"}, settle);
            else settled = 1'b0;
        end
        if (!settled) $display("model_run: an output ends outside its band, so its settling time is left out");
        figure("event_us", event_ns / 1.0e3);
        if (trace_path != "") begin
            write_trace(trace_path);
            $display("model_run: wrote %s", trace_path);
        end
        $display("model_run: done at %.3f us", $realtime / 1.0e3);
        $finish;
    end

endmodule
