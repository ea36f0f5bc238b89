`timescale 1ns/1fs
// Figures of the HARKO model: supply power against rate, calibrated power and wake-up time.

module harko_model_top;

    localparam real T_REF = 1000.0 / 6.0;   // ns
    localparam int  PATTERN_BITS = 100;      // 1010 sent 25 times for the rate ratio
    localparam int  RANDOM_BITS = 400;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       bypass = 1'b0;
    logic [3:0] code_in = 4'd0;
    logic [1:0] rate = 2'b00;
    logic       data;
    real        target_dbm = -4.0;

    logic       bit_clk, pulse, comp, cal_on, div_run, comp_clk, bias_on, ready;
    logic [3:0] code;
    real        amplitude_v, output_w, supply_w, trip_v;

    harko_model model (
        .clk, .rst_n, .en, .bypass, .code_in, .rate, .data, .target_dbm,
        .bit_clk, .pulse, .comp, .code, .cal_on, .div_run, .comp_clk, .bias_on, .ready,
        .amplitude_v, .output_w, .supply_w, .trip_v
    );

    always #(T_REF / 2.0) clk = ~clk;

    // DATA SOURCE
    // steps on the falling edge of bit_clk, as the bench sources of the transistor decks do
    logic random_data = 1'b0;
    logic random_bit = 1'b0;
    int   position = 0;
    int   seed;

    always @(negedge bit_clk or negedge en) begin
        if (!en) begin
            position   <= 0;
        end else begin
            position   <= position + 1;
            random_bit <= $random(seed) & 1;
        end
    end

    assign data = random_data ? random_bit : (position % 2) == 0;   // 1010 from the first slot on

    // BURST
    // en rises 1 ns after a reference edge and falls after the measured bits.
    real     psup_w, pulse_w, t_first_ns;
    int      burst_code;

    task automatic burst(input logic [1:0] burst_rate, input logic burst_bypass, input logic [3:0] burst_code_in,
                         input real target, input logic burst_random, input int bits);
        realtime t_en, t_start;
        real     e_start;

        rate        = burst_rate;
        bypass      = burst_bypass;
        code_in     = burst_code_in;
        target_dbm  = target;
        random_data = burst_random;
        pulse_w     = 0.0;

        @(posedge clk);
        #1 en = 1'b1;
        t_en = $realtime;

        @(posedge bit_clk);
        t_first_ns = $realtime - t_en;
        if (!ready) $fatal(1, "a slot started before ready");
        burst_code = code;

        // every whole pattern starts on an even slot
        if (position % 2 != 0) @(posedge bit_clk);
        t_start = $realtime;
        e_start = model.energy_now();
        repeat (bits) @(posedge bit_clk);
        psup_w = (model.energy_now() - e_start) / (($realtime - t_start) * 1e-9);

        #1 en = 1'b0;
        repeat (6) @(posedge clk);
    endtask

    // output power in the middle of the latest data pulse
    always @(posedge pulse) #(T_REF / 2.0) pulse_w = output_w;

    function automatic real dbm(input real watts);
        if (!(watts > 0.0)) $fatal(1, "no output power to express in dBm");
        return 10.0 * $log10(watts / 1e-3);
    endfunction

    // FIGURES
    initial begin
        real psup_fast, psup_slow;
        real targets[3];
        string labels[3];

        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "missing plusarg +seed=");

        #400 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // rate ratio with 1010, calibrated
        burst(2'b00, 1'b0, 4'd0, -4.0, 1'b0, PATTERN_BITS);
        psup_fast = psup_w;
        $display("t_first_ns = %.6g", t_first_ns);
        burst(2'b11, 1'b0, 4'd0, -4.0, 1'b0, PATTERN_BITS);
        psup_slow = psup_w;
        $display("ratio_cal_pct = %.6g", 100.0 * psup_slow / psup_fast);

        // rate ratio with 1010, bypass at code 15, as the specification's 3 Mb/s average
        burst(2'b00, 1'b1, 4'd15, -4.0, 1'b0, PATTERN_BITS);
        psup_fast = psup_w;
        $display("pout15_dbm = %.6g", dbm(pulse_w));
        $display("psup15_3000k_uw = %.6g", psup_fast * 1e6);
        burst(2'b11, 1'b1, 4'd15, -4.0, 1'b0, PATTERN_BITS);
        psup_slow = psup_w;
        $display("psup15_300k_uw = %.6g", psup_slow * 1e6);
        $display("ratio_pct = %.6g", 100.0 * psup_slow / psup_fast);

        // random data at every rate, calibrated
        burst(2'b00, 1'b0, 4'd0, -4.0, 1'b1, RANDOM_BITS);
        $display("psup_3000k_uw = %.6g", psup_w * 1e6);
        burst(2'b01, 1'b0, 4'd0, -4.0, 1'b1, RANDOM_BITS);
        $display("psup_1500k_uw = %.6g", psup_w * 1e6);
        burst(2'b10, 1'b0, 4'd0, -4.0, 1'b1, RANDOM_BITS);
        $display("psup_750k_uw = %.6g", psup_w * 1e6);
        burst(2'b11, 1'b0, 4'd0, -4.0, 1'b1, RANDOM_BITS);
        $display("psup_300k_uw = %.6g", psup_w * 1e6);

        // calibration targets
        targets = '{-10.0, -7.0, -4.0};
        labels  = '{"m10", "m7", "m4"};
        for (int index = 0; index < 3; index++) begin
            burst(2'b00, 1'b0, 4'd0, targets[index], 1'b0, 8);
            $display("pcal_%s_dbm = %.6g", labels[index], dbm(pulse_w));
            $display("code_%s = %0d", labels[index], burst_code);
        end

        if (model.rate_changes_running != 0) $fatal(1, "the rate changed while the divider ran");
        $finish(0);
    end

    // a burst that never reaches its bits ends the run
    initial begin
        #20ms;
        $fatal(1, "time-out in simulated time");
    end

endmodule
