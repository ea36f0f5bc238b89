`timescale 1ns/1ps
// Self-checking testbench of harko_cal with a threshold comparator.

module harko_cal_tb;

    localparam real HALF_PERIOD = 83.333;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'b0;
    logic       comp = 1'b0;
    logic       bypass = 1'b0;
    logic [3:0] code_in = 4'b0000;
    logic [3:0] code;
    logic       cal_on, div_run, comp_clk, bias_on, ready;

    harko_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .comp     (comp),
        .bypass   (bypass),
        .code_in  (code_in),
        .code     (code),
        .cal_on   (cal_on),
        .div_run  (div_run),
        .comp_clk (comp_clk),
        .bias_on  (bias_on),
        .ready    (ready)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // COMPARATOR MODEL
    // A decision is made where comp_clk rises, at a falling edge of clk, and held until the next one.
    int threshold = 0;
    int edges = 0;
    int compares = 0;
    int compare_edge[8];
    logic [3:0] compare_code[8];

    always @(posedge comp_clk) begin
        comp <= ($signed({1'b0, code}) > threshold);
        if (compares < 8) begin
            compare_edge[compares] = edges;
            compare_code[compares] = code;
        end
        compares++;
    end

    // comp_clk only ever rises at a falling edge of clk
    int stray_strobes = 0;

    always @(posedge comp_clk) if (clk !== 1'b0) stray_strobes++;

    // CHECKS
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    function automatic bit outputs_known();
        // reduction rather than $isunknown, which Icarus 13 gets wrong on a concatenation
        return (^{code, cal_on, div_run, comp_clk, bias_on, ready}) !== 1'bx;
    endfunction

    function automatic bit outputs_idle();
        return {code, cal_on, div_run, comp_clk, bias_on, ready} === 9'b0;
    endfunction

    // unknown outputs at any edge after reset
    int unknown_edges = 0;

    always @(posedge clk) begin
        if (rst_n && !outputs_known()) unknown_edges++;
    end

    // gated clock edges, counted while idle
    int gated_edges = 0;

    always @(posedge dut.gclk) gated_edges++;

    // STIMULUS HELPERS
    // en is raised 1 ns after a rising edge, which is counted as edge 0.
    int cal_on_edge, bias_on_edge, run_edge;

    task automatic wake(input int limit);
        @(posedge clk);
        #1 en = 1'b1;
        edges = 0;
        compares = 0;
        cal_on_edge = -1;
        bias_on_edge = -1;
        run_edge = -1;
        while (run_edge < 0 && edges < limit) begin
            @(posedge clk);
            edges++;
            #1;
            if (cal_on === 1'b1 && cal_on_edge < 0) cal_on_edge = edges;
            if (bias_on === 1'b1 && bias_on_edge < 0) bias_on_edge = edges;
            if (div_run === 1'b1) run_edge = edges;
        end
    endtask

    task automatic sleep();
        @(posedge clk);
        #1 en = 1'b0;
        repeat (5) @(posedge clk);
        #1;
        check(outputs_idle(), "outputs return to idle after en falls");
    endtask

    task automatic search(input int threshold_value, input logic [3:0] expected);
        threshold = threshold_value;
        wake(20);
        check(run_edge == 9, $sformatf("threshold %0d: div_run at edge %0d, not 9", threshold_value, run_edge));
        check(cal_on_edge == 3, $sformatf("threshold %0d: cal_on at edge %0d, not 3", threshold_value, cal_on_edge));
        check(bias_on_edge == 3, $sformatf("threshold %0d: bias_on at edge %0d, not 3", threshold_value, bias_on_edge));
        check(compares == 4, $sformatf("threshold %0d: %0d comparisons, not 4", threshold_value, compares));
        check(compare_edge[0] == 4 && compare_edge[1] == 6 && compare_edge[2] == 7 && compare_edge[3] == 8,
              $sformatf("threshold %0d: comparisons after edges %0d %0d %0d %0d, not 4 6 7 8", threshold_value,
                        compare_edge[0], compare_edge[1], compare_edge[2], compare_edge[3]));
        check(compare_code[0] == 4'b1000, $sformatf("threshold %0d: first trial %b", threshold_value, compare_code[0]));
        check(code === expected, $sformatf("threshold %0d: code %b, expected %b", threshold_value, code, expected));
        check(cal_on === 1'b0 && ready === 1'b1 && dut.comp_gate === 1'b0 && bias_on === 1'b1,
              $sformatf("threshold %0d: cal_on, ready, comp_gate, bias_on at div_run are %b%b%b%b",
                        threshold_value, cal_on, ready, dut.comp_gate, bias_on));

        // code and flags hold while running
        repeat (6) @(posedge clk);
        #1;
        check(code === expected && div_run === 1'b1 && ready === 1'b1 && cal_on === 1'b0 && compares == 4,
              $sformatf("threshold %0d: state moved while running", threshold_value));
        sleep();
    endtask

    // TESTS
    initial begin
        int idle_edges;
        logic [3:0] expected;

        $timeformat(-9, 1, " ns", 0);

        // power-on reset without a clock edge
        #1 rst_n = 1'b0;
        #10;
        check(outputs_known(), "outputs known in reset");
        check(outputs_idle(), "outputs low in reset");
        #200 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check(outputs_known() && outputs_idle(), "outputs known and low after reset");

        // clock stopped while idle
        idle_edges = gated_edges;
        repeat (5) @(posedge clk);
        #1;
        check(gated_edges == idle_edges, "gated clock stopped while idle");

        // search for every threshold
        for (int t = -1; t <= 16; t++) begin
            expected = (t < 0) ? 4'd0 : (t > 15) ? 4'd15 : t[3:0];
            search(t, expected);
        end

        // every wake-up searches again
        search(5, 4'd5);
        search(12, 4'd12);

        // en falls in the middle of a search
        threshold = 9;
        wake(7);
        check(cal_on === 1'b1 && div_run === 1'b0, "search under way at edge 7");
        #1 en = 1'b0;
        repeat (4) @(posedge clk);
        #1;
        check(outputs_idle(), "search abandoned when en falls");
        idle_edges = gated_edges;
        repeat (5) @(posedge clk);
        #1;
        check(gated_edges == idle_edges, "gated clock stopped after an abandoned search");
        search(3, 4'd3);

        // en shorter than the synchroniser is ignored
        @(posedge clk);
        #1 en = 1'b1;
        #20 en = 1'b0;
        repeat (6) @(posedge clk);
        #1;
        check(outputs_idle(), "en pulse between two edges is ignored");

        // bypass
        bypass = 1'b1;
        code_in = 4'b1011;
        wake(20);
        check(run_edge == 5, $sformatf("bypass: div_run at edge %0d, not 5", run_edge));
        check(bias_on_edge == 3, $sformatf("bypass: bias_on at edge %0d, not 3", bias_on_edge));
        check(cal_on_edge < 0 && compares == 0, "bypass: no cal_on and no comparison");
        check(code === 4'b1011 && ready === 1'b1, $sformatf("bypass: code %b, ready %b", code, ready));
        repeat (4) @(posedge clk);
        #1;
        check(cal_on === 1'b0 && dut.comp_gate === 1'b0 && div_run === 1'b1, "bypass: holds while running");
        sleep();
        code_in = 4'b0001;
        wake(20);
        check(run_edge == 5 && code === 4'b0001, $sformatf("bypass again: edge %0d, code %b", run_edge, code));
        sleep();
        bypass = 1'b0;

        // reset in the middle of a search
        threshold = 6;
        wake(6);
        #20 rst_n = 1'b0;
        #1;
        check(outputs_known() && outputs_idle(), "outputs known and low when reset hits a search");
        en = 1'b0;
        #300 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        search(6, 4'd6);

        check(unknown_edges == 0, $sformatf("%0d edges with unknown outputs", unknown_edges));
        check(stray_strobes == 0, $sformatf("%0d comparator strobes while clk was high", stray_strobes));
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    initial begin
        #1ms;
        $display("FAIL: time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish(0);
    end

endmodule
