`timescale 1ns/1fs
// Reset test of harko_cal inside the model, from unknown inputs to a calibrated burst.

module reset_tb;

    localparam real T_REF = 1000.0 / 6.0;   // ns
    localparam real SAMPLE_NS = T_REF / 4.0;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       en = 1'bx;
    logic       bypass = 1'bx;
    logic [3:0] code_in = 4'bxxxx;
    logic [1:0] rate = 2'bxx;
    logic       data = 1'bx;
    real        target_dbm = -4.0;

    logic       bit_clk, pulse, comp, cal_on, div_run, comp_clk, bias_on, ready;
    logic [3:0] code;
    real        amplitude_v, output_w, supply_w, trip_v;

    harko_model model (
        .clk, .rst_n, .en, .bypass, .code_in, .rate, .data, .target_dbm,
        .bit_clk, .pulse, .comp, .code, .cal_on, .div_run, .comp_clk, .bias_on, .ready,
        .amplitude_v, .output_w, .supply_w, .trip_v
    );

    // CLOCK, UNKNOWN UNTIL THE INPUTS ARE DRIVEN
    logic driven = 1'b0;

    initial begin
        wait (driven);
        clk = 1'b0;
        forever #(T_REF / 2.0) clk = ~clk;
    end

    // RESET
    // rst_n falls at 1 ns rather than starting low, because a variable that starts at 0 gives the
    // flip-flops no negedge and they would stay unknown until the first clock edge.
    initial #1 rst_n = 1'b0;

    // SAMPLING
    // the logic's outputs count from the first sample in reset, the divider's once clk is known
    int samples = 0;
    int unknown_outputs = 0;

    function automatic int unknown(input logic value);
        return (value === 1'bx || value === 1'bz) ? 1 : 0;
    endfunction

    initial begin
        #2;
        forever begin
            samples++;
            for (int index = 0; index < 4; index++) unknown_outputs += unknown(code[index]);
            unknown_outputs += unknown(cal_on) + unknown(div_run) + unknown(comp_clk) + unknown(bias_on) + unknown(ready);
            if (driven) unknown_outputs += unknown(bit_clk) + unknown(pulse);
            #(SAMPLE_NS);
        end
    end

    // SEQUENCE
    initial begin
        #300;
        en = 1'b0;
        bypass = 1'b0;
        code_in = 4'd0;
        rate = 2'b00;
        data = 1'b0;
        driven = 1'b1;

        #700 rst_n = 1'b1;

        // calibrated burst with every slot sent
        @(posedge clk);
        #1 en = 1'b1;
        data = 1'b1;
        wait (ready === 1'b1);
        repeat (6) @(posedge bit_clk);
        #1 en = 1'b0;
        repeat (6) @(posedge clk);

        // bypass burst
        bypass = 1'b1;
        code_in = 4'd12;
        #1 en = 1'b1;
        wait (ready === 1'b1);
        repeat (4) @(posedge bit_clk);
        #1 en = 1'b0;
        repeat (6) @(posedge clk);

        // reset again during a search
        bypass = 1'b0;
        #1 en = 1'b1;
        repeat (6) @(posedge clk);
        #20 rst_n = 1'b0;
        en = 1'bx;
        #400;
        en = 1'b0;
        rst_n = 1'b1;
        repeat (4) @(posedge clk);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    initial begin
        #1ms;
        $fatal(1, "time-out in simulated time");
    end

endmodule
