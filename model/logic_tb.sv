`timescale 1ns/1fs
// Self-checking testbench of harko_cal inside the real-number model of the macro.

module logic_tb;

    localparam real T_REF = 1000.0 / 6.0;   // ns
    localparam real TOLERANCE_NS = 0.01;
    localparam real WIDTH_TOLERANCE_NS = 0.2;   // a pulse cut by div_run ends before the ring's 0.1 ns step

    logic       clk = 1'b0;
    logic       rst_n;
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

    // CHECKS
    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit close(input real value, input real expected, input real tolerance);
        return value >= expected - tolerance && value <= expected + tolerance;
    endfunction

    // PARAMETERS
    // read here from the same plusargs as the model, so that the expected figures are the bench's own
    function automatic real plusarg(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "missing plusarg +%s=", name);
        return value;
    endfunction

    real amp1_v, amp8_v, e1_pj, ecal_pj, e15_pj, idle_uw, trip_gain, det_gain, comp_offset_mv, t_wake_ns;
    int  ecal_code;
    int  seed;

    initial begin
        amp1_v         = plusarg("amp1_v");
        amp8_v         = plusarg("amp8_v");
        e1_pj          = plusarg("e1_pj");
        ecal_pj        = plusarg("ecal_pj");
        ecal_code      = int'(plusarg("ecal_code"));
        e15_pj         = plusarg("e15_pj");
        idle_uw        = plusarg("idle_uw");
        trip_gain      = plusarg("trip_gain");
        det_gain       = plusarg("det_gain");
        comp_offset_mv = plusarg("comp_offset_mv");
        t_wake_ns      = plusarg("t_wake_ns");
        seed           = int'(plusarg("seed"));
    end

    // EXPECTED FIGURES
    function automatic real amplitude(input int c);
        real r, h, a;
        r = amp8_v / amp1_v;
        h = 8.0 * (r - 1.0) / (8.0 - r);
        a = amp1_v * (1.0 + h);
        return (c == 0) ? 0.0 : a * c / (c + h);
    endfunction

    function automatic real trip(input real target);
        real target_v;
        target_v = $sqrt(1e-3 * 10.0 ** (target / 10.0) * 100.0);
        return trip_gain * target_v + comp_offset_mv * 1e-3 / det_gain;
    endfunction

    // a bit is kept while the detector is below the replica, so the search ends on the
    // largest code whose amplitude does not exceed the trip
    function automatic int largest_code_below(input real target);
        int best;
        best = 0;
        for (int c = 1; c <= 15; c++) if (amplitude(c) <= trip(target)) best = c;
        return best;
    endfunction

    // strobes fall 1.5, 3.5, 4.5 and 5.5 periods after cal_on rises, and one made before
    // the detector wakes reads no carrier
    function automatic bit decision(input int c, input real since_cal_ns, input real target);
        return ((since_cal_ns >= t_wake_ns) ? amplitude(c) : 0.0) > trip(target);
    endfunction

    task automatic emulate_search(input real target, output int result, output int high);
        real strobe[4];
        bit  above;
        strobe = '{1.5, 3.5, 4.5, 5.5};
        result = 0;
        high = 0;
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            above = decision(result | (1 << bit_index), strobe[3 - bit_index] * T_REF, target);
            if (above) high++;
            else       result = result | (1 << bit_index);
        end
    endtask

    function automatic real pulse_energy_pj(input int c);
        real e;
        if (ecal_code == 1 || ecal_code == 15) e = e1_pj + (e15_pj - e1_pj) * (c - 1) / 14.0;
        else if (c <= ecal_code)               e = e1_pj + (ecal_pj - e1_pj) * (c - 1) / (ecal_code - 1);
        else                                   e = ecal_pj + (e15_pj - ecal_pj) * (c - ecal_code) / (15 - ecal_code);
        return e > 0.0 ? e : 0.0;
    endfunction

    function automatic int ratio_of(input logic [1:0] rate_code);
        case (rate_code)
            2'b00:   return 2;
            2'b01:   return 4;
            2'b10:   return 8;
            default: return 20;
        endcase
    endfunction

    // DATA SOURCE
    // pattern 0 is 1010 from the first slot, 1 is all ones and 2 is random with the seed
    int   pattern = 0;
    int   position = 0;
    logic random_bit = 1'b0;

    always @(negedge bit_clk or negedge en) begin
        if (!en) begin
            position   <= 0;
        end else begin
            position   <= position + 1;
            random_bit <= $random(seed) & 1;
        end
    end

    always_comb begin
        case (pattern)
            0:       data = (position % 2) == 0;
            1:       data = 1'b1;
            default: data = random_bit;
        endcase
    end

    // EDGE COUNT
    // en is raised 1 ns after a rising edge, which is edge 0
    int      edges = 0;
    realtime t_en = 0.0;
    realtime t_cal = 0.0;

    always @(posedge clk) edges++;

    always @(posedge cal_on) t_cal = $realtime;

    // COMPARATOR STROBES
    int         strobes = 0;
    int         strobes_high = 0;
    int         strobe_edge[8];
    logic [3:0] strobe_code[8];
    int         stray_strobes = 0;

    always @(posedge comp_clk) begin
        int c;
        bit expected;
        c = code;
        expected = decision(code, $realtime - t_cal, target_dbm);
        if (clk !== 1'b0) stray_strobes++;
        if (strobes < 8) begin
            strobe_edge[strobes] = edges;
            strobe_code[strobes] = code;
        end
        strobes++;
        #1;
        if (comp === 1'b1) strobes_high++;
        check(comp === expected, $sformatf("target %0.1f dBm, code %0d: comparator gave %b, expected %b",
                                           target_dbm, c, comp, expected));
    end

    always @(posedge clk) begin
        #1;
        if (comp_clk !== 1'b0) stray_strobes++;
    end

    // SLOTS AND PULSES
    int      slots = 0;
    int      first_slot_edge = -1;
    realtime t_first_slot = 0.0;
    realtime t_last_slot = -1.0;
    realtime t_pulse_rise = 0.0;
    int      pulses = 0;
    int      runt_slots = 0;

    always @(posedge bit_clk) begin
        logic sent;
        int   spacing;
        sent = data;
        spacing = ratio_of(rate);
        if (div_run !== 1'b1) begin
            // last step of the ring after div_run has fallen
            runt_slots++;
            #(T_REF / 4.0);
            check(pulse === 1'b0 && amplitude_v == 0.0, "a pulse in the ring's last step after div_run fell");
        end else begin
            check(ready === 1'b1, "a slot starts while ready is low");
            if (slots == 0) begin
                first_slot_edge = edges;
                t_first_slot = $realtime;
            end else begin
                check(close($realtime - t_last_slot, spacing * T_REF, TOLERANCE_NS),
                      $sformatf("rate %b: slots %0.3f ns apart, expected %0d periods", rate, $realtime - t_last_slot, spacing));
            end
            t_last_slot = $realtime;
            slots++;
            #(T_REF / 2.0);
            check(pulse === sent, $sformatf("slot %0d: pulse %b for a sent %b", slots, pulse, sent));
            check(close(amplitude_v, sent ? amplitude(code) : 0.0, 1e-9),
                  $sformatf("slot %0d at code %0d: amplitude %g V, expected %g V", slots, code, amplitude_v,
                            sent ? amplitude(code) : 0.0));
        end
    end

    always @(posedge pulse) begin
        pulses++;
        t_pulse_rise = $realtime;
        check(div_run === 1'b1 && bit_clk === 1'b1, "a pulse starts outside a slot or while div_run is low");
    end

    always @(negedge pulse) begin
        if (pulses > 0)
            check(close($realtime - t_pulse_rise, T_REF, WIDTH_TOLERANCE_NS),
                  $sformatf("pulse %0.3f ns wide, not one reference period", $realtime - t_pulse_rise));
    end

    // gated clock edges, counted while idle and in RUN
    int gated_edges = 0;

    always @(posedge model.calibration.gclk) gated_edges++;

    // STIMULUS
    int cal_on_edge, bias_on_edge, run_edge, cal_on_rises;

    always @(posedge cal_on) cal_on_rises++;

    function automatic bit outputs_idle();
        return {code, cal_on, div_run, comp_clk, bias_on, ready, bit_clk, pulse} === 10'b0;
    endfunction

    task automatic wake(input int limit);
        @(posedge clk);
        #1 en = 1'b1;
        t_en = $realtime;
        edges = 0;
        strobes = 0;
        strobes_high = 0;
        slots = 0;
        pulses = 0;
        cal_on_rises = 0;
        first_slot_edge = -1;
        cal_on_edge = -1;
        bias_on_edge = -1;
        run_edge = -1;
        while (run_edge < 0 && edges < limit) begin
            @(posedge clk);
            #1;
            if (cal_on === 1'b1 && cal_on_edge < 0) cal_on_edge = edges;
            if (bias_on === 1'b1 && bias_on_edge < 0) bias_on_edge = edges;
            if (div_run === 1'b1) run_edge = edges;
        end
    endtask

    task automatic sleep();
        int idle_edges;
        @(posedge clk);
        #1 en = 1'b0;
        repeat (4) @(posedge clk);
        #1;
        check(outputs_idle(), "outputs return to idle after en falls");
        idle_edges = gated_edges;
        repeat (4) @(posedge clk);
        #1;
        check(gated_edges == idle_edges, "gated clock stopped while idle");
    endtask

    // supply energy over whole slots against the pulses sent and the idle power, which runs under them too
    task automatic energy_window(input int count);
        real     e_start, expected_j;
        realtime t_start;
        int      ones, run_edges;
        @(posedge bit_clk);
        t_start = $realtime;
        e_start = model.energy_now();
        run_edges = gated_edges;
        ones = 0;
        repeat (count) begin
            #(T_REF / 2.0);
            if (pulse === 1'b1) ones++;
            @(posedge bit_clk);
        end
        expected_j = ones * pulse_energy_pj(code) * 1e-12 + idle_uw * 1e-6 * ($realtime - t_start) * 1e-9;
        check(close(model.energy_now() - e_start, expected_j, 1e-5 * expected_j),
              $sformatf("code %0d: %g J over %0d slots, expected %g J", code, model.energy_now() - e_start, count, expected_j));
        check(gated_edges == run_edges, $sformatf("%0d gated clock edges in RUN", gated_edges - run_edges));
    endtask

    logic [3:0] calibrated_code;

    task automatic calibrate(input real target, input int slot_count);
        int expected, expected_high;
        logic [3:0] code_at_run;
        target_dbm = target;
        bypass = 1'b0;
        emulate_search(target, expected, expected_high);
        if (t_wake_ns <= 1.5 * T_REF)
            check(expected == largest_code_below(target),
                  $sformatf("target %0.1f dBm: the search would end on %0d, not on the largest code below the trip",
                            target, expected));

        wake(20);
        check(cal_on_edge == 3 && bias_on_edge == 3,
              $sformatf("target %0.1f dBm: cal_on at edge %0d, bias_on at edge %0d, not 3", target, cal_on_edge, bias_on_edge));
        check(run_edge == 9, $sformatf("target %0.1f dBm: div_run at edge %0d, not 9", target, run_edge));
        check(strobes == 4, $sformatf("target %0.1f dBm: %0d comparisons, not 4", target, strobes));
        check(strobe_edge[0] == 4 && strobe_edge[1] == 6 && strobe_edge[2] == 7 && strobe_edge[3] == 8,
              $sformatf("target %0.1f dBm: comparisons after edges %0d %0d %0d %0d, not 4 6 7 8", target,
                        strobe_edge[0], strobe_edge[1], strobe_edge[2], strobe_edge[3]));
        check(strobe_code[0] == 4'b1000, $sformatf("target %0.1f dBm: first trial %b", target, strobe_code[0]));
        check(strobes_high == expected_high,
              $sformatf("target %0.1f dBm: %0d comparisons high, expected %0d", target, strobes_high, expected_high));
        check(code === expected[3:0], $sformatf("target %0.1f dBm: code %0d, expected %0d", target, code, expected));
        check(cal_on === 1'b0 && ready === 1'b1 && bias_on === 1'b1,
              $sformatf("target %0.1f dBm: cal_on, ready, bias_on at div_run are %b%b%b", target, cal_on, ready, bias_on));

        code_at_run = code;
        energy_window(slot_count);
        check(first_slot_edge == 10, $sformatf("target %0.1f dBm: first slot at edge %0d, not 10", target, first_slot_edge));
        check(t_first_slot - t_en <= 12 * T_REF,
              $sformatf("target %0.1f dBm: first slot %0.1f ns after en", target, t_first_slot - t_en));
        check(code === code_at_run && cal_on === 1'b0 && strobes == 4 && cal_on_rises == 1,
              $sformatf("target %0.1f dBm: state moved while running", target));
        calibrated_code = code;
        sleep();
    endtask

    task automatic run_bypass(input logic [3:0] value, input int slot_count);
        bypass = 1'b1;
        code_in = value;
        wake(20);
        check(run_edge == 5 && bias_on_edge == 3,
              $sformatf("bypass %0d: div_run at edge %0d, bias_on at edge %0d, not 5 and 3", value, run_edge, bias_on_edge));
        check(code === value && ready === 1'b1, $sformatf("bypass %0d: code %0d, ready %b", value, code, ready));
        energy_window(slot_count);
        check(first_slot_edge == 6, $sformatf("bypass %0d: first slot at edge %0d, not 6", value, first_slot_edge));
        check(strobes == 0 && cal_on_rises == 0,
              $sformatf("bypass %0d: %0d comparisons and %0d rises of cal_on", value, strobes, cal_on_rises));
        sleep();
        bypass = 1'b0;
    endtask

    // en falls 2 ns after the given edge of a search. After edge 6 the synchroniser passes the fall
    // too late to stop div_run at edge 9, so later edges are no abandoned search.
    task automatic abandon(input real target, input int edge_count);
        int idle_edges;
        target_dbm = target;
        bypass = 1'b0;
        wake(edge_count);
        check(cal_on === 1'b1 && div_run === 1'b0, $sformatf("search under way at edge %0d", edges));
        #1 en = 1'b0;
        repeat (4) @(posedge clk);
        #1;
        check(outputs_idle(), $sformatf("search abandoned at edge %0d leaves the outputs idle", edge_count));
        idle_edges = gated_edges;
        repeat (5) @(posedge clk);
        #1;
        check(gated_edges == idle_edges && slots == 0 && pulses == 0,
              $sformatf("after the search abandoned at edge %0d: %0d gated edges, %0d slots, %0d pulses",
                        edge_count, gated_edges - idle_edges, slots, pulses));
    endtask

    // TESTS
    initial begin
        real targets[6];
        logic [3:0] bypass_codes[5];
        logic [1:0] rates[6];

        // power-on reset without a clock edge
        #1 rst_n = 1'b0;
        #10;
        check(outputs_idle(), "outputs low in reset");
        #200 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check(outputs_idle(), "outputs low after reset");

        // calibration targets, the last two trip on every comparison and on none
        targets = '{-10.0, -7.0, -4.0, -1.0, -30.0, 10.0};
        foreach (targets[index]) begin
            calibrate(targets[index], 12);
            if (t_wake_ns <= 1.5 * T_REF && targets[index] == -30.0)
                check(strobes_high == 4 && calibrated_code === 4'd0,
                      $sformatf("-30 dBm: %0d of 4 comparisons high, code %0d", strobes_high, calibrated_code));
            if (t_wake_ns <= 1.5 * T_REF && targets[index] == 10.0)
                check(strobes_high == 0 && calibrated_code === 4'd15,
                      $sformatf("10 dBm: %0d of 4 comparisons high, code %0d", strobes_high, calibrated_code));
        end

        // bypass
        bypass_codes = '{4'd15, 4'd11, 4'd6, 4'd1, 4'd0};
        foreach (bypass_codes[index]) run_bypass(bypass_codes[index], 8);

        // en falls during a search, and the next wake-up searches from 1000 again
        abandon(-4.0, 5);
        calibrate(-10.0, 4);
        abandon(10.0, 4);
        calibrate(-4.0, 4);
        abandon(-30.0, 6);
        calibrate(-1.0, 4);

        // rate changes between bursts, with every slot sent
        pattern = 1;
        rates = '{2'b01, 2'b10, 2'b11, 2'b01, 2'b00, 2'b11};
        foreach (rates[index]) begin
            rate = rates[index];
            calibrate(-4.0, 6);
            check(slots >= 6 && pulses == slots, $sformatf("rate %b: %0d pulses in %0d slots", rate, pulses, slots));
        end

        // random data at the slowest and the fastest rate
        pattern = 2;
        rate = 2'b11;
        calibrate(-7.0, 40);
        rate = 2'b00;
        run_bypass(4'd9, 40);
        pattern = 0;

        // en shorter than the synchroniser is ignored
        @(posedge clk);
        #1 en = 1'b1;
        #20 en = 1'b0;
        repeat (6) @(posedge clk);
        #1;
        check(outputs_idle(), "en pulse between two edges is ignored");

        check(stray_strobes == 0, $sformatf("%0d comparator strobes while clk was high", stray_strobes));
        check(model.rate_changes_running == 0,
              $sformatf("%0d rate changes while the divider ran", model.rate_changes_running));
        if (checks == 0) failures++;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #50ms;
        $fatal(1, "time-out in simulated time");
    end

endmodule
