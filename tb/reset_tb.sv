// Hohscal controller reset test

`timescale 1ns / 1fs

module reset_tb;

    // Combination i drives en = bit 0 and bandgap_ok = bit 1, and has the stopped clock when bit 2 is set
    localparam int COMBINATIONS = 8;
    localparam real HALF_PERIOD_NS = 50.0;

    logic running_clk = 1'b0;
    logic stopped_clk = 1'b0;
    logic rst_n;
    logic [COMBINATIONS-1:0] en;
    logic [COMBINATIONS-1:0] bandgap_ok;
    wire [COMBINATIONS-1:0] run;
    wire [COMBINATIONS-1:0] ready;
    int unknowns = 0;

    // Place one controller for each combination
    genvar i;
    for (i = 0; i < COMBINATIONS; i++) begin : combination
        bias_ctrl dut (
            .clk(i >= 4 ? stopped_clk : running_clk),
            .rst_n(rst_n),
            .en(en[i]),
            .bandgap_ok(bandgap_ok[i]),
            .run(run[i]),
            .ready(ready[i])
        );
    end

    // Run one clock from the start
    always #(HALF_PERIOD_NS) running_clk = ~running_clk;

    // Drive en and bandgap_ok of every controller from a two-bit pattern
    // The pattern is xor-ed with each combination, so every controller sees every pair.
    task automatic drive_inputs(input int pattern);
        for (int i = 0; i < COMBINATIONS; i++) begin
            en[i] = ((i ^ pattern) & 1) != 0;
            bandgap_ok[i] = ((i ^ pattern) & 2) != 0;
        end
    endtask

    // Count outputs that are x or z
    task automatic count_unknowns(input string when);
        int found;
        found = 0;
        for (int i = 0; i < COMBINATIONS; i++) begin
            if ($isunknown(run[i])) found++;
            if ($isunknown(ready[i])) found++;
        end
        unknowns += found;
        $display("reset_tb: %s, run %b, ready %b, %0d unknown", when, run, ready, found);
    endtask

    // Wait for clock cycles of the running clock
    task automatic wait_cycles(input int count);
        repeat (count) @(posedge running_clk);
        #(HALF_PERIOD_NS / 2.0);
    endtask

    initial begin
        // Let the flops start unknown
        $display("reset_tb: inputs unknown for 3 cycles");
        wait_cycles(3);

        // Hold rst_n low with each combination
        $display("reset_tb: rst_n low with each combination of en, bandgap_ok and clock");
        rst_n = 1'b0;
        drive_inputs(0);
        #0.001;
        count_unknowns("just after rst_n fell");
        wait_cycles(10);
        count_unknowns("10 cycles into reset");

        // Walk every controller through every pair while rst_n stays low
        $display("reset_tb: every pair of en and bandgap_ok with rst_n held low");
        for (int pattern = 1; pattern < 4; pattern++) begin
            drive_inputs(pattern);
            #0.001;
            count_unknowns($sformatf("pattern %0d, at once", pattern));
            wait_cycles(3);
            count_unknowns($sformatf("pattern %0d, 3 cycles later", pattern));
        end

        // Release rst_n away from a clock edge
        $display("reset_tb: rst_n released");
        drive_inputs(0);
        wait_cycles(1);
        rst_n = 1'b1;
        #0.001;
        count_unknowns("just after rst_n rose");
        wait_cycles(2);
        count_unknowns("2 cycles after rst_n rose");
        wait_cycles(10);
        count_unknowns("12 cycles after rst_n rose");

        // Reset again from a known state
        $display("reset_tb: rst_n low again");
        rst_n = 1'b0;
        #0.001;
        count_unknowns("just after rst_n fell again");
        wait_cycles(5);
        count_unknowns("5 cycles into the second reset");

        $display("logic.reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
