// Hohscal real-number model

`timescale 1ns / 1fs

module hohscal_model #(
    parameter real CB_FARAD = 2.0e-12,        // C_B at this corner
    parameter real VBIAS_VOLT = 0.5,          // V_BIAS of the bandgap alone
    parameter real GAIN_UNIT = 1.0,           // mirror gains g_k
    parameter real GAIN_TWO_THIRDS = 2.0/3.0,
    parameter real GAIN_ONE_THIRD = 1.0/3.0,
    parameter real TAU_SECOND = 2.0e-6,       // loop settling time constant
    parameter real STARTUP_SECOND = 30.0e-6,  // bandgap start-up time
    parameter real STEP_SECOND = 10.0e-9      // update step of the outputs
) (
    input  logic power,       // 1 while the supply is valid
    input  logic clk,
    input  logic run,
    output logic bandgap_ok,
    output real  iout_unit,   // amperes
    output real  iout_two_thirds,
    output real  iout_one_third
);

    // Convert seconds to the time unit
    localparam real SECOND_IN_NS = 1.0e9;
    localparam real STEP_NS = STEP_SECOND * SECOND_IN_NS;
    localparam real STARTUP_NS = STARTUP_SECOND * SECOND_IN_NS;

    // Take the exact first-order step, i += (target - i) * (1 - exp(-step / tau))
    localparam real SETTLE_FRACTION = 1.0 - $exp(-STEP_SECOND / TAU_SECOND);

    // The clock counts as stopped after this many measured periods without a rising edge
    localparam real STOPPED_PERIODS = 1.5;

    realtime last_edge_ns = 0.0;
    real period_second = 0.0;
    logic edge_seen = 1'b0;
    real unit_state = 0.0;
    real two_thirds_state = 0.0;
    real one_third_state = 0.0;

    wire outputs_on = (power === 1'b1) && (run === 1'b1);

    // Measure the clock period between rising edges
    always @(posedge clk) begin
        if (edge_seen) period_second = ($realtime - last_edge_ns) / SECOND_IN_NS;
        last_edge_ns = $realtime;
        edge_seen = 1'b1;
    end

    // Check for a running clock
    function automatic logic clock_running();
        if (period_second <= 0.0) return 1'b0;
        return ($realtime - last_edge_ns) / SECOND_IN_NS <= STOPPED_PERIODS * period_second;
    endfunction

    // Form the target I_k = g_k * C_B * f_CLK * V_BIAS
    function automatic real target(input real gain);
        real f_clk;
        if (!outputs_on || !clock_running()) return 0.0;
        f_clk = 1.0 / period_second;
        return gain * CB_FARAD * f_clk * VBIAS_VOLT;
    endfunction

    // Settle each output toward its target
    always begin
        #(STEP_NS);
        if (outputs_on) begin
            unit_state += (target(GAIN_UNIT) - unit_state) * SETTLE_FRACTION;
            two_thirds_state += (target(GAIN_TWO_THIRDS) - two_thirds_state) * SETTLE_FRACTION;
            one_third_state += (target(GAIN_ONE_THIRD) - one_third_state) * SETTLE_FRACTION;
        end else begin
            unit_state = 0.0;
            two_thirds_state = 0.0;
            one_third_state = 0.0;
        end
    end

    // Clear the outputs at once when run or power falls
    always @(negedge outputs_on) begin
        unit_state = 0.0;
        two_thirds_state = 0.0;
        one_third_state = 0.0;
    end

    assign iout_unit = outputs_on ? unit_state : 0.0;
    assign iout_two_thirds = outputs_on ? two_thirds_state : 0.0;
    assign iout_one_third = outputs_on ? one_third_state : 0.0;

    // Raise bandgap_ok a start-up time after power rises
    always begin : bandgap_start
        bandgap_ok = 1'b0;
        wait (power === 1'b1);
        #(STARTUP_NS) bandgap_ok = 1'b1;
        wait (power !== 1'b1);
    end

    // Drop bandgap_ok at once when power falls
    // Disabling the start-up block also cancels a start-up still in its delay.
    always @(negedge power) begin
        disable bandgap_start;
        bandgap_ok = 1'b0;
    end

endmodule
