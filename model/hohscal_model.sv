// Hohscal real-number model

`timescale 1ns / 1fs

// The loop is three nodes, each updated every STEP_SECOND.
//
//   hold node    C_H dV_B/dt = I_P - (f_CLK C_B + G_LEAK) V_B   (f_CLK is 0 while the
//                                                clock is stopped or run is low)
//   pass device  I_P = I_ON exp((V_ON - V_G) / S)
//   reference    V_R = 0 until T_R after power is valid, V_BIAS from then on
//   pass gate    dV_G/dt = clip(K (V_B - V_R), -SLEW_DOWN, +SLEW_UP) + alpha dV_B/dt
//   gate filter  tau_F dV_F/dt = V_G - V_F
//   outputs      I_k = g_k I_ON exp((V_ON - V_F) / S)
//
// The OTA integrates the error of BIAS into the pass gate at K and slews at
// its full tail current once the error steers its pair. Cc couples a part
// alpha of every move of BIAS onto the gate. In steady state V_B = V_BIAS,
// so I_k = g_k C_B f_CLK V_BIAS. The loop bench breaks the loop at the pair,
// where its gain is g K / (s (s C_H + f_CLK C_B + alpha g)) with g = I_P / S
// and f_CLK C_B / g = S / V_BIAS. Its crossover sets
// K = (alpha + S / V_BIAS) / TAU_SECOND. G_LEAK is the conductance that
// holds the operating point with the clock stopped, I_P(V_G,stop) / V_B,stop,
// which is the leakage of the switch and the cascodes where it matters at
// fast_hot. The gate stays between 0 and its stopped level.
//
// While power is low the loop is cold. BIAS is empty, and the gate and its
// filter sit at V_G,cold, the share of the supply that the gate's
// capacitances give it on a ramp from cold. The bandgap's start-up reaches
// the loop as a step of its reference at T_R, the delay of the step with the
// same area as V_BIAS's start-up from the supply's crossing of 1.62 V,
// T_R = integral of (1 - V_BIAS(t) / V_BIAS) dt. The OTA integrates its
// error, so once V_BIAS has settled that step has given it the same charge.
module hohscal_model #(
    parameter real CB_FARAD = 2.0e-12,        // C_B at this corner
    parameter real VBIAS_VOLT = 0.5,          // V_BIAS of the bandgap alone
    parameter real GAIN_UNIT = 1.0,           // mirror gains g_k
    parameter real GAIN_TWO_THIRDS = 2.0/3.0,
    parameter real GAIN_ONE_THIRD = 1.0/3.0,
    parameter real TAU_SECOND = 2.0e-6,       // loop settling time constant
    parameter real STARTUP_SECOND = 30.0e-6,  // bandgap start-up time
    parameter real HOLD_FARAD = 20.0e-12,     // C_H on BIAS
    parameter real PASS_GATE_VOLT = 0.69,     // V_ON, pass gate at I_ON
    parameter real PASS_CURRENT_AMPERE = 10.0e-6,  // I_ON
    parameter real PASS_SLOPE_VOLT = 0.066,   // S, gate volts for each e-fold of I_P
    parameter real GATE_STOPPED_VOLT = 1.8,   // pass gate with the clock stopped
    parameter real BIAS_STOPPED_VOLT = 1.6,   // BIAS with the clock stopped
    parameter real SLEW_UP_VOLT_PER_SECOND = 17.0e3,    // gate slew, M0 turning off
    parameter real SLEW_DOWN_VOLT_PER_SECOND = 17.0e3,  // gate slew, M0 turning on
    parameter real GATE_COUPLING = 0.35,      // alpha, gate move for each volt of BIAS
    parameter real FILTER_SECOND = 3.5e-6,    // tau_F of the mirror gate filter
    parameter real REFERENCE_DELAY_SECOND = 7.0e-6,  // T_R, delay of V_BIAS after power
    parameter real GATE_COLD_VOLT = 1.25,     // V_G,cold, pass gate after a ramp from cold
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
    localparam real REFERENCE_DELAY_NS = REFERENCE_DELAY_SECOND * SECOND_IN_NS;

    // Form the OTA's integrator gain from the loop's crossover
    localparam real INTEGRATOR_PER_SECOND = (GATE_COUPLING + PASS_SLOPE_VOLT / VBIAS_VOLT) / TAU_SECOND;

    // Form the leakage on BIAS from the stopped operating point
    localparam real LEAK_SIEMENS = PASS_CURRENT_AMPERE
        * $exp((PASS_GATE_VOLT - GATE_STOPPED_VOLT) / PASS_SLOPE_VOLT) / BIAS_STOPPED_VOLT;

    // Take the filter's exact first-order step
    localparam real FILTER_FRACTION = 1.0 - $exp(-STEP_SECOND / FILTER_SECOND);

    // The clock counts as stopped after this many measured periods without a rising edge
    localparam real STOPPED_PERIODS = 1.5;

    realtime last_edge_ns = 0.0;
    realtime power_rise_ns = 0.0;
    real period_second = 0.0;
    logic edge_seen = 1'b0;

    // Loop state, cold until power is valid
    real bias_volt = 0.0;
    real gate_volt = GATE_COLD_VOLT;
    real filtered_volt = GATE_COLD_VOLT;
    real pass_ampere = 0.0;
    real mirror_ampere = 0.0;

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

    // Return the rate at which C_B empties BIAS
    // The phases hold C_B off BIAS while run is low or the clock is stopped.
    function automatic real switched_rate();
        if (!outputs_on || !clock_running()) return 0.0;
        return 1.0 / period_second;
    endfunction

    // Return the reference that the OTA compares BIAS with
    function automatic real reference_volt();
        if ($realtime - power_rise_ns < REFERENCE_DELAY_NS) return 0.0;
        return VBIAS_VOLT;
    endfunction

    // Return the current of the pass device, or of a mirror cell, at a gate voltage
    function automatic real pass_current(input real gate);
        return PASS_CURRENT_AMPERE * $exp((PASS_GATE_VOLT - gate) / PASS_SLOPE_VOLT);
    endfunction

    // Return 1 - exp(-x), exact for a tiny x
    function automatic real rise_fraction(input real x);
        if (x < 1.0e-6) return x * (1.0 - 0.5 * x);
        return 1.0 - $exp(-x);
    endfunction

    // Limit a value to a range
    function automatic real limit(input real value, input real low, input real high);
        if (value < low) return low;
        if (value > high) return high;
        return value;
    endfunction

    // Return to the cold state
    task automatic cool_loop();
        bias_volt = 0.0;
        gate_volt = GATE_COLD_VOLT;
        filtered_volt = GATE_COLD_VOLT;
    endtask

    // Advance the loop by one step
    // The step is implicit in the gate, with the pass current linearised
    // about its present value, so that a small C_H or a strong coupling
    // cannot make the update ring.
    task automatic advance();
        real conductance;
        real fraction;
        real bias_free;
        real bias_per_gate;
        real integrator_step;
        real gate_move;
        real drift;
        real reference;

        // Charge the hold node with the pass current and empty it through C_B and the leakage
        // The node is taken as its exact exponential step.
        // bias_per_gate is how far BIAS falls for each volt that the gate rises in the step.
        conductance = switched_rate() * CB_FARAD + LEAK_SIEMENS;
        fraction = rise_fraction(STEP_SECOND * conductance / HOLD_FARAD);
        pass_ampere = pass_current(gate_volt);
        bias_free = bias_volt + (pass_ampere / conductance - bias_volt) * fraction;
        bias_per_gate = pass_ampere / conductance * fraction / PASS_SLOPE_VOLT;

        // Integrate the error into the gate, with the coupling of BIAS
        reference = reference_volt();
        integrator_step = INTEGRATOR_PER_SECOND * STEP_SECOND;
        gate_move = (integrator_step * (bias_free - reference) + GATE_COUPLING * (bias_free - bias_volt))
            / (1.0 + (integrator_step + GATE_COUPLING) * bias_per_gate);
        drift = INTEGRATOR_PER_SECOND * (bias_free - bias_per_gate * gate_move - reference);

        // Slew at the OTA's full current once its pair is steered
        if (drift > SLEW_UP_VOLT_PER_SECOND || drift < -SLEW_DOWN_VOLT_PER_SECOND) begin
            drift = limit(drift, -SLEW_DOWN_VOLT_PER_SECOND, SLEW_UP_VOLT_PER_SECOND);
            gate_move = (drift * STEP_SECOND + GATE_COUPLING * (bias_free - bias_volt))
                / (1.0 + GATE_COUPLING * bias_per_gate);
        end
        gate_move = limit(gate_volt + gate_move, 0.0, GATE_STOPPED_VOLT) - gate_volt;
        gate_volt += gate_move;
        bias_volt = bias_free - bias_per_gate * gate_move;

        // Filter the gate for the output cells
        filtered_volt += (gate_volt - filtered_volt) * FILTER_FRACTION;
        mirror_ampere = pass_current(filtered_volt);
    endtask

    // Step the loop while the supply is valid, and hold it cold while it is not
    always begin
        #(STEP_NS);
        if (power === 1'b1) advance();
        else cool_loop();
    end

    // Start the reference's delay when power rises
    always @(posedge power) power_rise_ns = $realtime;

    // Drive each output from the filtered gate
    // The outputs are held at zero while run or power is low.
    assign iout_unit = outputs_on ? GAIN_UNIT * mirror_ampere : 0.0;
    assign iout_two_thirds = outputs_on ? GAIN_TWO_THIRDS * mirror_ampere : 0.0;
    assign iout_one_third = outputs_on ? GAIN_ONE_THIRD * mirror_ampere : 0.0;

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
        cool_loop();
    end

endmodule
