// Hohscal bias controller

`timescale 1ns / 1ps

module bias_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic bandgap_ok,
    output logic run,
    output logic ready
);

    localparam int SETTLE_BITS = 12;

    logic [1:0] reset_sync;
    logic [1:0] enable_sync;
    logic [1:0] bandgap_sync;
    logic [SETTLE_BITS-1:0] settle_count;
    logic settled;

    // Clear each synchroniser at once and synchronise only its release
    wire enable_clear_n = rst_n & en;
    wire bandgap_clear_n = rst_n & bandgap_ok;
    wire settle_clear_n = rst_n & en & bandgap_ok;

    // Reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    // Enable
    always_ff @(posedge clk or negedge enable_clear_n) begin
        if (!enable_clear_n) enable_sync <= 2'b00;
        else enable_sync <= {enable_sync[0], 1'b1};
    end

    // Bandgap good
    always_ff @(posedge clk or negedge bandgap_clear_n) begin
        if (!bandgap_clear_n) bandgap_sync <= 2'b00;
        else bandgap_sync <= {bandgap_sync[0], 1'b1};
    end

    wire all_high = reset_sync[1] & enable_sync[1] & bandgap_sync[1];

    // Count 4096 cycles with all three high, then hold
    always_ff @(posedge clk or negedge settle_clear_n) begin
        if (!settle_clear_n) begin
            settle_count <= '0;
            settled <= 1'b0;
        end else if (all_high && !settled) begin
            settle_count <= settle_count + 1'b1;
            if (&settle_count) settled <= 1'b1;
        end
    end

    assign run = enable_sync[1];
    assign ready = settled;

endmodule
