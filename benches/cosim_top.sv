`timescale 1ns/100ps
// Bench top for d_cosim: the calibration logic and the bench's data source in one Icarus run.

// ngspice hosts a single Icarus simulation per run, so both share this top.

// Time precision is 100 ps, the largest step of these benches. ngspice can reject a step after an
// input event has moved Icarus on, and Icarus cannot go back, so the logic can lead analog time by up
// to one rejected step. The shim reports a time reversal only where that lead exceeds one tick.
module cosim_top #(
    parameter int LENGTH = 4,
    parameter logic [31:0] PATTERN = 32'b1010
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       comp,
    input  logic       bypass,
    input  logic [3:0] code_in,
    input  logic       bit_clk,
    output logic [3:0] code,
    output logic       cal_on,
    output logic       div_run,
    output logic       comp_clk,
    output logic       bias_on,
    output logic       ready,
    output logic       data
);

    harko_cal calibration (
        .clk, .rst_n, .en, .comp, .bypass, .code_in,
        .code, .cal_on, .div_run, .comp_clk, .bias_on, .ready
    );

    bit_source #(.LENGTH(LENGTH), .PATTERN(PATTERN)) source (.bit_clk, .rst_n, .data);

endmodule
