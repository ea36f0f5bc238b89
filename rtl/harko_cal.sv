`timescale 1ns/100ps
// Wake-up sequencer and 4-bit successive-approximation search of the HARKO power code.

module harko_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       comp,       // 1 when the detector is above the replica
    input  logic       bypass,
    input  logic [3:0] code_in,
    output logic [3:0] code,
    output logic       cal_on,
    output logic       div_run,
    output logic       comp_clk,   // comparator clock, high while it evaluates
    output logic       bias_on,
    output logic       ready
);

    // STATES
    // The trial of bit 2 gets an extra settle cycle because the detector's hold capacitor
    // discharges slowly after the largest downward step of the code (1000 to 0100).
    typedef enum logic [3:0] {
        IDLE,
        SETTLE3,
        COMPARE3,
        SETTLE2,
        COMPARE2,
        COMPARE1,
        COMPARE0,
        HOLD1,
        HOLD2,
        RUN
    } phase_t;

    phase_t phase;
    logic   comp_gate;   // enables comp_clk for the next low half of the reference

    // ENABLE SYNCHRONISER, ON THE FREE-RUNNING CLOCK
    logic en_meta, en_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // CLOCK GATE
    // The clock passes only while the state must move: from a wake-up to RUN, and for the one
    // edge after en_sync falls that returns the state machine to idle. Between pulses in RUN
    // the registers hold, so only the synchroniser and the gate's latch are clocked.
    logic gclk;

    harko_cal_clock_gate clock_gate (
        .clk   (clk),
        .enable(en_sync ? (phase != RUN) : (phase != IDLE)),
        .gclk  (gclk)
    );

    // COMPARATOR CLOCK
    harko_cal_comp_clock comp_clock (
        .clk   (clk),
        .enable(comp_gate),
        .comp_clk
    );

    // SEQUENCE AND SEARCH
    // Every output but comp_clk comes straight from a flip-flop, because comp_gate gates a
    // clock and the others switch the analog blocks.
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            code      <= 4'b0000;
            cal_on    <= 1'b0;
            div_run   <= 1'b0;
            comp_gate <= 1'b0;
            bias_on   <= 1'b0;
            ready     <= 1'b0;
        end else if (!en_sync) begin
            phase     <= IDLE;
            code      <= 4'b0000;
            cal_on    <= 1'b0;
            div_run   <= 1'b0;
            comp_gate <= 1'b0;
            bias_on   <= 1'b0;
            ready     <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    bias_on <= 1'b1;
                    if (bypass) begin
                        code  <= code_in;
                        phase <= HOLD1;
                    end else begin
                        code   <= 4'b1000;
                        cal_on <= 1'b1;
                        phase  <= SETTLE3;
                    end
                end

                SETTLE3: begin
                    comp_gate <= 1'b1;
                    phase     <= COMPARE3;
                end

                COMPARE3: begin
                    code[3]   <= ~comp;
                    code[2]   <= 1'b1;
                    comp_gate <= 1'b0;
                    phase     <= SETTLE2;
                end

                SETTLE2: begin
                    comp_gate <= 1'b1;
                    phase     <= COMPARE2;
                end

                // bits 1 and 0 follow without a settle cycle, comp_gate stays high
                COMPARE2: begin
                    code[2] <= ~comp;
                    code[1] <= 1'b1;
                    phase   <= COMPARE1;
                end

                COMPARE1: begin
                    code[1] <= ~comp;
                    code[0] <= 1'b1;
                    phase   <= COMPARE0;
                end

                COMPARE0: begin
                    code[0]   <= ~comp;
                    comp_gate <= 1'b0;
                    cal_on    <= 1'b0;
                    div_run   <= 1'b1;
                    ready     <= 1'b1;
                    phase     <= RUN;
                end

                // bypass gives the driver's bias hold two cycles to settle
                HOLD1: phase <= HOLD2;

                HOLD2: begin
                    div_run <= 1'b1;
                    ready   <= 1'b1;
                    phase   <= RUN;
                end

                RUN: ;

                default: phase <= IDLE;
            endcase
        end
    end

endmodule

// Synthesis takes the kit's latch-based gate (sg13g2_lgcp_1) and simulation an equivalent
// latch and AND. An instance rather than inferred logic keeps the latch and the AND in one
// cell, where the flow cannot split them and time the gate as ordinary logic.
module harko_cal_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (
        .GCLK(gclk),
        .CLK (clk),
        .GATE(enable)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gclk = clk & enable_latched;
`endif

endmodule

// The comparator evaluates while the reference is low. Synthesis takes the kit's NOR gate with one
// inverted input, so that the flow times the comparator clock as a gated clock of harko_cal.
module harko_cal_comp_clock (
    input  logic clk,
    input  logic enable,
    output logic comp_clk
);

`ifdef SYNTHESIS
    sg13g2_nor2b_1 gate (
        .Y  (comp_clk),
        .A  (clk),
        .B_N(enable)
    );
`else
    assign comp_clk = ~clk & enable;
`endif

endmodule
