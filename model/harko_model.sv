`timescale 1ns/1fs
// Real-number model of the HARKO macro around the calibration logic.

module harko_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       bypass,
    input  logic [3:0] code_in,
    input  logic [1:0] rate,
    input  logic       data,
    input  real        target_dbm,
    output logic       bit_clk,
    output logic       pulse,
    output logic       comp,
    output logic [3:0] code,
    output logic       cal_on,
    output logic       div_run,
    output logic       comp_clk,
    output logic       bias_on,
    output logic       ready,
    output real        amplitude_v,   // carrier peak on the 50 ohm load
    output real        output_w,
    output real        supply_w,
    output real        trip_v         // amplitude where the comparator trips
);

    localparam real T_REF = 1000.0 / 6.0;   // ns

    // PARAMETERS
    function automatic real plusarg(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "missing plusarg +%s=", name);
        return value;
    endfunction

    real amp1_v, amp8_v;
    real e1_pj, ecal_pj, e15_pj;
    int  ecal_code;
    real idle_uw;
    real trip_gain, det_gain, comp_offset_mv;
    real t_wake_ns;
    real a, h;   // A(c) = a c / (c + h)

    initial begin
        real r;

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

        r = amp8_v / amp1_v;
        if (!(amp1_v > 0.0) || !(r > 1.0) || !(r < 8.0))
            $fatal(1, "amp1_v %g and amp8_v %g give no saturating fit", amp1_v, amp8_v);
        h = 8.0 * (r - 1.0) / (8.0 - r);
        a = amp1_v * (1.0 + h);

        if (ecal_code < 1 || ecal_code > 15) $fatal(1, "ecal_code %0d is not a code from 1 to 15", ecal_code);
        if (!(det_gain > 0.0)) $fatal(1, "det_gain %g is not positive", det_gain);
    end

    // CALIBRATION LOGIC
    harko_cal calibration (
        .clk, .rst_n, .en, .comp, .bypass, .code_in,
        .code, .cal_on, .div_run, .comp_clk, .bias_on, .ready
    );

    // DIVIDER
    // rate 00, 01, 10 and 11 feed back ring stage 1, 2, 4 and 10, so the ring divides by 2, 4, 8 and 20.
    int tap;

    always_comb begin
        case (rate)
            2'b00:   tap = 1;
            2'b01:   tap = 2;
            2'b10:   tap = 4;
            default: tap = 10;
        endcase
    end

    logic run;   // div_run through the latch that is transparent while clk is low
    logic gclk;

    // The ring is held in Johnson terms (even stages read inverted), so reset is all zeros and
    // bit_clk is the state with a one in stage 1 and a zero in stage 2. Stages 4 and 5 carry the
    // circuit's correction terms, so a rate change while the ring runs settles as it does there.
    bit [10:1] ring;

    function automatic bit [10:1] ring_step(input bit [10:1] now, input int feedback);
        bit [10:1] next;
        next[1] = !now[feedback];
        for (int stage = 2; stage <= 10; stage++) next[stage] = now[stage - 1];
        if (!now[2] && now[3] && !now[4]) next[4] = 1'b0;
        if (now[1] && !now[4] && now[5])  next[5] = 1'b1;
        return next;
    endfunction

    // Benches whose figures belong to one rate check that they held it while the divider ran.
    int rate_changes_running = 0;

    always @(rate) if (run === 1'b1) rate_changes_running++;

    always_latch if (!clk) run = div_run;

    assign gclk = clk & run;

    // The ring still takes a step at the edge where div_run falls, because the latch holds run
    // until clk falls. Its outputs move 0.1 ns after the edge, when data_retimed has been reset,
    // so that step gives no pulse here. The circuit's order of the two is not modelled.
    always @(posedge gclk or negedge run) begin
        if (!run) ring <= '0;
        else      ring <= #0.1 ring_step(ring, tap);
    end

    // data is retimed on the falling edge before its slot
    logic data_retimed;

    always @(negedge clk or negedge div_run) begin
        if (!div_run) data_retimed <= 1'b0;
        else          data_retimed <= data;
    end

    assign bit_clk = run && ring[1] && !ring[2];
    assign pulse   = bit_clk && data_retimed;

    // OUTPUT
    function automatic real amplitude_of(input int c);
        return (c <= 0) ? 0.0 : a * c / (c + h);
    endfunction

    logic carrier;   // a data pulse or the calibration carrier

    assign carrier = pulse === 1'b1 || cal_on === 1'b1;

    always @* begin
        amplitude_v = carrier ? amplitude_of(code) : 0.0;
        output_w    = amplitude_v * amplitude_v / 100.0;
    end

    // SUPPLY
    // E(c) is linear between (1, e1), (ecal_code, ecal) and (15, e15), and the first segment is
    // carried down to code 0. The carrier draws E(c) over the idle power in every reference period
    // that it is on. With en low the macro is in standby, whose microamp is the standby bench's
    // figure and is left out here.
    function automatic real segment(input real c, input real c0, input real e0, input real c1, input real e1);
        return e0 + (e1 - e0) * (c - c0) / (c1 - c0);
    endfunction

    function automatic real pulse_energy_j(input int c);
        real e;
        if (ecal_code == 1 || ecal_code == 15) e = segment(c, 1, e1_pj, 15, e15_pj);
        else if (c <= ecal_code)               e = segment(c, 1, e1_pj, ecal_code, ecal_pj);
        else                                   e = segment(c, ecal_code, ecal_pj, 15, e15_pj);
        return (e > 0.0 ? e : 0.0) * 1e-12;
    endfunction

    real     energy_j = 0.0;
    realtime energy_mark = 0.0;

    always @(carrier, en, code) begin
        energy_j    = energy_j + supply_w * ($realtime - energy_mark) * 1e-9;
        energy_mark = $realtime;
        if (en !== 1'b1) supply_w = 0.0;
        else if (carrier) supply_w = pulse_energy_j(code) / (T_REF * 1e-9) + idle_uw * 1e-6;
        else              supply_w = idle_uw * 1e-6;
    end

    function automatic real energy_now();
        return energy_j + supply_w * ($realtime - energy_mark) * 1e-9;
    endfunction

    // DETECTOR AND COMPARATOR
    always @* trip_v = trip_gain * $sqrt(100.0 * 1e-3 * 10.0 ** (target_dbm / 10.0))
                       + comp_offset_mv * 1e-3 / det_gain;

    // until t_wake after cal_on rises the detector output is not valid and reads as no carrier
    realtime cal_rise = 0.0;
    real     detected_v;

    always @(posedge cal_on) cal_rise = $realtime;

    always @(posedge comp_clk) begin
        detected_v = (cal_on && $realtime - cal_rise >= t_wake_ns) ? amplitude_of(code) : 0.0;
        comp <= detected_v > trip_v;
    end

endmodule
