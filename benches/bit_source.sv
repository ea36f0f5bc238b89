`timescale 1ns/100ps
// Bench data source that steps through a fixed bit pattern on each falling edge of bit_clk.

module bit_source #(
    parameter int LENGTH = 4,
    parameter logic [31:0] PATTERN = 32'b1010  // sent from bit LENGTH-1 down to bit 0
) (
    input  logic bit_clk,
    input  logic rst_n,
    output logic data
);

    // starts at the first bit even if rst_n is low from time zero without an edge
    int position = 0;

    always_ff @(negedge bit_clk or negedge rst_n) begin
        if (!rst_n) position <= 0;
        else if (position == LENGTH - 1) position <= 0;
        else position <= position + 1;
    end

    assign data = PATTERN[LENGTH - 1 - position];

endmodule
