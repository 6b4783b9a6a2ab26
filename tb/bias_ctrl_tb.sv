// Hohscal controller bench

`timescale 1ns / 1fs

module bias_ctrl_tb;

    // Model of the bench
    localparam real CB_FARAD = 2.0e-12;
    localparam real VBIAS_VOLT = 0.5;
    localparam real GAIN_UNIT = 1.0;
    localparam real GAIN_TWO_THIRDS = 2.0 / 3.0;
    localparam real GAIN_ONE_THIRD = 1.0 / 3.0;
    localparam real TAU_SECOND = 2.0e-6;
    localparam real STARTUP_SECOND = 30.0e-6;

    // Controller timing
    localparam int SYNC_EDGES = 2;
    localparam int SETTLE_EDGES = 4096;
    localparam int READY_EDGES = SYNC_EDGES + SETTLE_EDGES;
    localparam real TOLERANCE = 0.03;

    // Print only the first failures, but count them all
    localparam int PRINTED_FAILURES = 30;
    localparam real TIMEOUT_NS = 20.0e6;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic power;
    wire bandgap_ok;
    wire run;
    wire ready;
    real iout_unit;
    real iout_two_thirds;
    real iout_one_third;

    real half_period_ns = 50.0;
    logic clock_enabled = 1'b0;
    logic reset_applied = 1'b0;
    int failures = 0;
    int checks = 0;
    int enable_edges = 0;
    int settle_edges = 0;

    hohscal_model #(
        .CB_FARAD(CB_FARAD),
        .VBIAS_VOLT(VBIAS_VOLT),
        .GAIN_UNIT(GAIN_UNIT),
        .GAIN_TWO_THIRDS(GAIN_TWO_THIRDS),
        .GAIN_ONE_THIRD(GAIN_ONE_THIRD),
        .TAU_SECOND(TAU_SECOND),
        .STARTUP_SECOND(STARTUP_SECOND)
    ) model (
        .power(power),
        .clk(clk),
        .run(run),
        .bandgap_ok(bandgap_ok),
        .iout_unit(iout_unit),
        .iout_two_thirds(iout_two_thirds),
        .iout_one_third(iout_one_third)
    );

    bias_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .bandgap_ok(bandgap_ok),
        .run(run),
        .ready(ready)
    );

    // Generate the clock
    // A stopped clock finishes its cycle and rests low.
    always begin
        if (clock_enabled) begin
            clk = 1'b1;
            #(half_period_ns);
            clk = 1'b0;
            #(half_period_ns);
        end else begin
            @(clock_enabled);
        end
    end

    // Count and report failures
    task automatic fail(input string message);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("bias_ctrl_tb: FAIL at %.3f us: %s", $realtime / 1.0e3, message);
    endtask

    task automatic check(input logic condition, input string message);
        checks++;
        if (!condition) fail(message);
    endtask

    // Form the settled value I_k = g_k * C_B * f_CLK * V_BIAS
    function automatic real expected(input real gain);
        return gain * CB_FARAD * (0.5e9 / half_period_ns) * VBIAS_VOLT;
    endfunction

    // Check one output against its settled value
    task automatic check_output(input string name, input real value, input real gain, input string when);
        real error;
        error = (value - expected(gain)) / expected(gain);
        check($abs(error) <= TOLERANCE,
              $sformatf("%s: %s is %.3f uA, %.2f %% from its settled %.3f uA", when, name,
                        value * 1.0e6, error * 100.0, expected(gain) * 1.0e6));
    endtask

    task automatic check_outputs(input string when);
        check_output("iout_unit", iout_unit, GAIN_UNIT, when);
        check_output("iout_two_thirds", iout_two_thirds, GAIN_TWO_THIRDS, when);
        check_output("iout_one_third", iout_one_third, GAIN_ONE_THIRD, when);
    endtask

    // Check both outputs of the controller
    task automatic check_controller(input logic run_expected, input logic ready_expected, input string when);
        check(run === run_expected, $sformatf("%s: run is %b, not %b", when, run, run_expected));
        check(ready === ready_expected, $sformatf("%s: ready is %b, not %b", when, ready, ready_expected));
    endtask

    // Wait for clock edges, then a quarter period so that inputs change away from edges
    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #(half_period_ns / 2.0);
    endtask

    // Wait for ready with a bound in clock edges
    task automatic wait_for_ready(input int limit, input string when);
        int edges;
        edges = 0;
        while (ready !== 1'b1 && edges < limit) begin
            @(posedge clk);
            edges++;
        end
        #(half_period_ns / 2.0);
        check(ready === 1'b1, $sformatf("%s: ready did not rise within %0d edges", when, limit));
    endtask

    // Wait for bandgap_ok with a bound in clock edges
    task automatic wait_for_bandgap(input int limit, input string when);
        int edges;
        edges = 0;
        while (bandgap_ok !== 1'b1 && edges < limit) begin
            @(posedge clk);
            edges++;
        end
        #(half_period_ns / 2.0);
        check(bandgap_ok === 1'b1, $sformatf("%s: bandgap_ok did not rise within %0d edges", when, limit));
    endtask

    // Change the rate after a falling edge, so that every high phase is whole
    task automatic set_rate(input real hz);
        @(negedge clk);
        half_period_ns = 0.5e9 / hz;
    endtask

    // Stop the clock low after a falling edge
    task automatic stop_clock();
        @(negedge clk);
        clock_enabled = 1'b0;
    endtask

    // Count rising clk edges since the inputs were last all high
    always @(posedge clk) begin
        if (rst_n === 1'b1 && en === 1'b1) enable_edges++;
        if (rst_n === 1'b1 && en === 1'b1 && bandgap_ok === 1'b1) settle_edges++;
    end

    always @(negedge rst_n or negedge en) enable_edges = 0;

    always @(negedge rst_n or negedge en or negedge bandgap_ok) settle_edges = 0;

    // Check when run and ready rise
    always @(posedge run) begin
        if (reset_applied)
            check(enable_edges == SYNC_EDGES,
                  $sformatf("run rose on edge %0d after rst_n and en, not on edge %0d", enable_edges, SYNC_EDGES));
    end

    always @(posedge ready) begin
        if (reset_applied) begin
            check(settle_edges == READY_EDGES,
                  $sformatf("ready rose on edge %0d after rst_n, en and bandgap_ok, not on edge %0d",
                            settle_edges, READY_EDGES));
            check_outputs("ready rising");
        end
    end

    // Check that run and ready are not late
    always @(posedge clk) begin
        #1.0;
        if (enable_edges >= SYNC_EDGES && run !== 1'b1)
            fail($sformatf("run still low on edge %0d after rst_n and en", enable_edges));
        if (settle_edges >= READY_EDGES && ready !== 1'b1)
            fail($sformatf("ready still low on edge %0d after rst_n, en and bandgap_ok", settle_edges));
    end

    // Check that run and ready fall at once
    always @(negedge rst_n or negedge en) begin
        #0.001;
        if (reset_applied) check_controller(1'b0, 1'b0, "just after rst_n or en fell");
    end

    always @(negedge bandgap_ok) begin
        #0.001;
        if (reset_applied) check(ready === 1'b0, "ready still high just after bandgap_ok fell");
    end

    // Check that run and ready fall for a cause only
    always @(negedge run) begin
        if (reset_applied && rst_n === 1'b1 && en === 1'b1) fail("run fell with rst_n and en high");
    end

    always @(negedge ready) begin
        if (reset_applied && rst_n === 1'b1 && en === 1'b1 && bandgap_ok === 1'b1)
            fail("ready fell with rst_n, en and bandgap_ok high");
    end

    // Check for unknown outputs after the first reset
    // Look 1 ps after each change, so that flops cleared in the same time step agree.
    always @(run or ready or posedge clk) begin
        #0.001;
        if (reset_applied && ($isunknown(run) || $isunknown(ready)))
            fail($sformatf("unknown output, run %b, ready %b", run, ready));
    end

    // End the bench with its figure
    task automatic finish_bench();
        $display("bias_ctrl_tb: %0d checks, %0d failures, done at %.3f us", checks, failures, $realtime / 1.0e3);
        $display("logic.failures = %0d", failures);
        $finish;
    endtask

    initial begin
        #(TIMEOUT_NS);
        fail("bench ran out of time");
        finish_bench();
    end

    initial begin
        // Reset and power up at 10 MHz
        $display("bias_ctrl_tb: sequence 1, reset and power-up at 10 MHz");
        clock_enabled = 1'b1;
        #1.0;
        rst_n = 1'b0;
        en = 1'b0;
        power = 1'b0;
        #0.001;
        reset_applied = 1'b1;
        check_controller(1'b0, 1'b0, "just after reset");
        wait_cycles(5);
        check_controller(1'b0, 1'b0, "in reset with the clock running");
        power = 1'b1;
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(5);
        check_controller(1'b0, 1'b0, "after reset with en low");
        check(iout_unit == 0.0 && iout_two_thirds == 0.0 && iout_one_third == 0.0,
              "outputs not zero with run low");
        en = 1'b1;
        wait_cycles(3);
        check(run === 1'b1, "power-up: run low three edges after en");
        wait_for_bandgap(400, "power-up");
        check(ready === 1'b0, "power-up: ready high as bandgap_ok rose");
        wait_for_ready(READY_EDGES + 10, "power-up");
        wait_cycles(100);
        check_controller(1'b1, 1'b1, "power-up, 100 edges after ready");
        check_outputs("power-up, 100 edges after ready");

        // Pulse en while the clock is stopped
        $display("bias_ctrl_tb: sequence 2, en pulse while clk is stopped");
        stop_clock();
        #2000.0;
        check_controller(1'b1, 1'b1, "clock stopped, before the en pulse");
        en = 1'b0;
        #1000.0;
        check_controller(1'b0, 1'b0, "clock stopped, en low");
        en = 1'b1;
        #5000.0;
        check_controller(1'b0, 1'b0, "clock stopped, en back high");
        clock_enabled = 1'b1;
        wait_cycles(3);
        check(run === 1'b1, "clock resumed: run low three edges later");
        wait_for_ready(READY_EDGES + 10, "clock resumed");

        // Dip the power, once with ready high and once while counting
        $display("bias_ctrl_tb: sequence 3, power dips with ready high and while counting");
        wait_cycles(10);
        power = 1'b0;
        #1.0;
        check_controller(1'b1, 1'b0, "first power dip");
        wait_cycles(20);
        check_controller(1'b1, 1'b0, "first power dip, 20 edges later");
        power = 1'b1;
        wait_for_bandgap(400, "after the first power dip");
        wait_cycles(2000);
        check_controller(1'b1, 1'b0, "2000 edges after the first power dip");
        power = 1'b0;
        wait_cycles(20);
        check_controller(1'b1, 1'b0, "second power dip");
        power = 1'b1;
        wait_for_bandgap(400, "after the second power dip");
        wait_for_ready(READY_EDGES + 10, "after the second power dip");

        // Step the rate from 2 to 20 MHz while the ADC's controller cycles en
        $display("bias_ctrl_tb: sequence 4, rate step 2 to 20 MHz with en cycled");
        wait_cycles(10);
        en = 1'b0;
        set_rate(2.0e6);
        wait_cycles(2);
        en = 1'b1;
        wait_for_ready(READY_EDGES + 10, "at 2 MHz");
        check_outputs("settled at 2 MHz");
        set_rate(20.0e6);
        wait_cycles(20);
        en = 1'b0;
        wait_cycles(20);
        check_controller(1'b0, 1'b0, "20 MHz, en low");
        en = 1'b1;
        wait_for_ready(READY_EDGES + 10, "after the step to 20 MHz");
        wait_cycles(100);
        check_outputs("20 MHz, 100 edges after ready");

        // Reset in the middle of a run, with ready high and while counting
        $display("bias_ctrl_tb: sequence 5, rst_n mid-run at 20 MHz");
        rst_n = 1'b0;
        wait_cycles(10);
        check_controller(1'b0, 1'b0, "rst_n low mid-run");
        rst_n = 1'b1;
        wait_cycles(1000);
        check_controller(1'b1, 1'b0, "1000 edges after rst_n rose");
        rst_n = 1'b0;
        wait_cycles(5);
        check_controller(1'b0, 1'b0, "rst_n low while counting");
        rst_n = 1'b1;
        wait_for_ready(READY_EDGES + 10, "after the second reset");
        wait_cycles(100);
        check_controller(1'b1, 1'b1, "100 edges after the last ready");
        check_outputs("100 edges after the last ready");

        finish_bench();
    end

endmodule
