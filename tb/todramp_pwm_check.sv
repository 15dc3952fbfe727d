// ------------------------------------------------------------------
// todramp_pwm_check.sv   self-checking bench of the control logic
// ------------------------------------------------------------------

`timescale 1ns / 1fs

module todramp_pwm_check;

    // ------------------------------------------------------------------
    // Model at typical
    // ------------------------------------------------------------------

    // nominal figures of the tt block runs, rounded; this bench checks
    // sequences, so the figures only set the times it waits
    localparam real RISE_PER_AMP = 2.6e11;
    localparam real SINK_RATIO   = 4.0;
    localparam real T1           = 10e-9;
    localparam real T2           = 8e-9;
    localparam real CMP_DELAY    = 8e-9;
    localparam real OUT_DELAY    = 3e-9;

    localparam real VREF_PIN = 1.198;
    localparam real IREF_PIN = 10.2e-6;
    localparam real VC_MID   = 0.75;
    localparam real VC_LOW   = 0.15;     // below the valley
    localparam real VC_HIGH  = 1.40;     // above the peak

    real  vref = VREF_PIN;
    real  iref = IREF_PIN;
    real  vc   = VC_MID;
    logic en   = 1'b0;
    wire  pwm;

    todramp_pwm_model #(
        .RISE_PER_AMP (RISE_PER_AMP),
        .SINK_RATIO   (SINK_RATIO),
        .T1           (T1),
        .T2           (T2),
        .CMP_RISE     (CMP_DELAY),
        .CMP_FALL     (CMP_DELAY),
        .OUT_RISE     (OUT_DELAY),
        .OUT_FALL     (OUT_DELAY)
    ) dut (
        .VREF (vref),
        .IREF (iref),
        .VC   (vc),
        .EN   (en),
        .PWM  (pwm)
    );

    wire hyst  = dut.hyst;
    wire reset = dut.reset;
    wire selh  = dut.selh;
    wire sell  = dut.sell;

    // ------------------------------------------------------------------
    // Expected timing from the generator's equations
    // ------------------------------------------------------------------

    real slope_ns, peak, valley, period_ns, duty_expected;
    integer failures = 0;
    integer checks   = 0;

    initial begin
        slope_ns  = RISE_PER_AMP * IREF_PIN * 1e-9;
        peak      = VREF_PIN + slope_ns * T1 * 1e9;
        valley    = 0.25 * VREF_PIN - (SINK_RATIO - 1.0) * slope_ns * T2 * 1e9;
        period_ns = (peak - valley) / slope_ns * SINK_RATIO / (SINK_RATIO - 1.0);
        duty_expected = (VC_MID - valley) / (peak - valley);
    end

    task automatic check(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------
    // Combinational outputs, checked at every change
    // ------------------------------------------------------------------

    always @(hyst or en or reset or selh or sell) begin
        #0.001;
        check(reset === (hyst | ~en), "RESET is not HYST or not EN");
        check(selh === (~hyst | ~en), "SELH is not (not HYST) or (not EN)");
        check(sell === ~selh, "SELL is not the inverse of SELH");
    end

    // ------------------------------------------------------------------
    // Edge records
    // ------------------------------------------------------------------

    localparam integer PWM_RISE = 0;
    localparam integer PWM_FALL = 1;
    localparam integer HYST_RISE = 2;
    localparam integer DEPTH = 256;

    real    edge_at [0:2][0:DEPTH-1];
    integer edges   [0:2];

    initial begin
        edges[PWM_RISE]  = 0;
        edges[PWM_FALL]  = 0;
        edges[HYST_RISE] = 0;
    end

    task automatic record(input integer kind);
        if (edges[kind] < DEPTH) begin
            edge_at[kind][edges[kind]] = $realtime;
            edges[kind] = edges[kind] + 1;
        end
    endtask

    always @(posedge pwm)  record(PWM_RISE);
    always @(negedge pwm)  record(PWM_FALL);
    always @(posedge hyst) record(HYST_RISE);

    function automatic integer count_after(input integer kind, input real from, input real to);
        integer n = 0;
        for (int i = 0; i < edges[kind]; i++)
            if (edge_at[kind][i] > from && edge_at[kind][i] <= to)
                n++;
        return n;
    endfunction

    function automatic real first_after(input integer kind, input real from);
        for (int i = 0; i < edges[kind]; i++)
            if (edge_at[kind][i] > from)
                return edge_at[kind][i];
        return -1.0;
    endfunction

    function automatic real last_edge(input integer kind, input integer back);
        return edges[kind] > back ? edge_at[kind][edges[kind] - 1 - back] : -1.0;
    endfunction

    // the sequence lasts about 12 us, so a hang counts as a failure
    initial begin
        #100000;
        $display("FAIL at %0.1f ns: sequence did not finish", $realtime);
        $display("failures = %0d", failures + 1);
        $finish;
    end

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    real enabled, start, stop, rise, fall;
    integer pulses;

    initial begin
        #500;

        // held off
        check(pwm === 1'b0, "PWM not low while EN is low");
        check(reset === 1'b1 && selh === 1'b1 && sell === 1'b0, "RESET, SELH, SELL not 1, 1, 0 while EN is low");
        check(dut.ramp == 0.0, "ramp not discharged while EN is low");

        // enable with VC in mid-range
        en = 1'b1;
        enabled = $realtime;
        #(6 * period_ns);
        stop = $realtime;
        rise = first_after(HYST_RISE, enabled);
        check(rise > 0.0, "no HYST edge after enable");
        pulses = count_after(PWM_RISE, enabled, stop);
        check(pulses >= 5 && pulses <= 6, $sformatf("%0d PWM pulses in six periods", pulses));
        if (pulses > 0)
            check(first_after(PWM_RISE, enabled) > rise, "PWM rose before the first HYST edge");

        // last full pulse against the equations
        if (pulses >= 2) begin
            start = last_edge(PWM_RISE, 1);
            fall  = first_after(PWM_FALL, start);
            check(fall > start, "last PWM pulse never ends");
            check((last_edge(PWM_RISE, 0) - start) > 0.98 * period_ns
                   && (last_edge(PWM_RISE, 0) - start) < 1.02 * period_ns,
                   $sformatf("period %0.1f ns against %0.1f ns", last_edge(PWM_RISE, 0) - start, period_ns));
            check((fall - start) / period_ns > duty_expected - 0.03 && (fall - start) / period_ns < duty_expected + 0.03,
                   $sformatf("duty %0.3f against %0.3f", (fall - start) / period_ns, duty_expected));
        end

        // disable in the middle of a pulse
        fork
            @(posedge pwm);
            #(2 * period_ns);
        join_any
        disable fork;
        #(0.2 * period_ns);
        check(pwm === 1'b1, "PWM not high in the middle of a pulse");
        en = 1'b0;
        #(OUT_DELAY * 1e9 + 1.0);
        check(pwm === 1'b0, "PWM still high after disable");
        check(reset === 1'b1 && selh === 1'b1 && sell === 1'b0, "RESET, SELH, SELL not 1, 1, 0 after disable");
        start = $realtime;
        #(2 * period_ns);
        check(count_after(PWM_RISE, start, $realtime) == 0, "PWM pulse while disabled");
        check(dut.ramp == 0.0, "ramp not discharged after disable");

        // 10 ns EN glitch
        start = $realtime;
        en = 1'b1;
        #10;
        en = 1'b0;
        #(2 * period_ns);
        check(count_after(PWM_RISE, start, $realtime) == 0, "PWM pulse from a 10 ns EN glitch");
        check(count_after(HYST_RISE, start, $realtime) == 0, "HYST edge from a 10 ns EN glitch");

        // VC below the valley
        vc = VC_LOW;
        #100;
        start = $realtime;
        en = 1'b1;
        #(5 * period_ns);
        check(count_after(HYST_RISE, start, $realtime) >= 4, "ramp stopped with VC below the valley");
        check(count_after(PWM_RISE, start, $realtime) == 0, "PWM pulse with VC below the valley");
        en = 1'b0;
        #(2 * period_ns);

        // VC above the peak
        vc = VC_HIGH;
        #100;
        start = $realtime;
        en = 1'b1;
        #(5 * period_ns);
        rise = first_after(HYST_RISE, start);
        pulses = count_after(PWM_RISE, start, $realtime);
        check(pulses == 1, $sformatf("%0d PWM rises with VC above the peak, one expected", pulses));
        if (pulses > 0)
            check(first_after(PWM_RISE, start) > rise, "PWM rose before arming with VC above the peak");
        check(count_after(PWM_FALL, start, $realtime) == 0, "PWM fell with VC above the peak");
        check(pwm === 1'b1, "PWM not high with VC above the peak");
        en = 1'b0;
        #(OUT_DELAY * 1e9 + 1.0);
        check(pwm === 1'b0, "PWM still high after disable with VC above the peak");

        $display("checks %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
