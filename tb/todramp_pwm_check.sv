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
    localparam real UVLO_RISE    = 2.75;
    localparam real UVLO_FALL    = 2.55;
    localparam real VREF_OK      = 0.9;
    localparam real IREF_OK      = 5e-6;
    localparam real SOK_DELAY    = 100e-9;
    localparam real T_ON_MIN     = 25e-9;
    localparam real T_OFF_MIN    = 25e-9;

    localparam real VDD_PIN  = 3.3;
    localparam real VREF_PIN = 1.198;
    localparam real IREF_PIN = 10.2e-6;
    localparam real VC_MID   = 0.75;
    localparam real VC_LOW   = 0.15;     // below the valley
    localparam real VC_HIGH  = 1.40;     // above the peak
    localparam real MAX_DUTY = 0.97;

    localparam real TOLERANCE  = 0.01;   // ns
    localparam real SLEW_STEP  = 1.0;    // ns
    localparam real SOK_NS     = SOK_DELAY * 1e9;
    localparam real OUT_NS     = OUT_DELAY * 1e9;
    localparam real ON_MIN_NS  = T_ON_MIN * 1e9;
    localparam real OFF_MIN_NS = T_OFF_MIN * 1e9;

    real  vdd  = VDD_PIN;
    real  vref = VREF_PIN;
    real  iref = IREF_PIN;
    real  vc   = VC_MID;
    logic en   = 1'b0;
    wire  pwm;
    wire  sok;

    todramp_pwm_model #(
        .RISE_PER_AMP (RISE_PER_AMP),
        .SINK_RATIO   (SINK_RATIO),
        .T1           (T1),
        .T2           (T2),
        .CMP_RISE     (CMP_DELAY),
        .CMP_FALL     (CMP_DELAY),
        .OUT_RISE     (OUT_DELAY),
        .OUT_FALL     (OUT_DELAY),
        .UVLO_RISE    (UVLO_RISE),
        .UVLO_FALL    (UVLO_FALL),
        .VREF_OK      (VREF_OK),
        .IREF_OK      (IREF_OK),
        .SOK_DELAY    (SOK_DELAY),
        .T_ON_MIN     (T_ON_MIN),
        .T_OFF_MIN    (T_OFF_MIN)
    ) dut (
        .VDD  (vdd),
        .VREF (vref),
        .IREF (iref),
        .VC   (vc),
        .EN   (en),
        .PWM  (pwm),
        .SOK  (sok)
    );

    wire hyst   = dut.hyst;
    wire reset  = dut.reset;
    wire selh   = dut.selh;
    wire sell   = dut.sell;
    wire gate   = dut.gate;
    wire en_int = dut.en_int;

    // ------------------------------------------------------------------
    // Expected timing from the generator's equations
    // ------------------------------------------------------------------

    real slope_ns, peak, valley, period_ns, duty_expected;
    real vc_upper, vc_lower;
    integer failures = 0;
    integer checks   = 0;

    // runt bands: between VH and the peak, and between the valley and VL
    initial begin
        slope_ns  = RISE_PER_AMP * IREF_PIN * 1e-9;
        peak      = VREF_PIN + slope_ns * T1 * 1e9;
        valley    = 0.25 * VREF_PIN - (SINK_RATIO - 1.0) * slope_ns * T2 * 1e9;
        period_ns = (peak - valley) / slope_ns * SINK_RATIO / (SINK_RATIO - 1.0);
        duty_expected = (VC_MID - valley) / (peak - valley);
        vc_upper  = VREF_PIN + 0.25 * (peak - VREF_PIN);
        vc_lower  = valley + 0.35 * (0.25 * VREF_PIN - valley);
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

    always @(hyst or en or sok or en_int or reset or selh or sell) begin
        #0.001;
        check(en_int === (en & sok), "EN_INT is not EN and SOK");
        check(reset === (hyst | ~en_int), "RESET is not HYST or not EN_INT");
        check(selh === (~hyst | ~en_int), "SELH is not (not HYST) or (not EN_INT)");
        check(sell === ~selh, "SELL is not the inverse of SELH");
    end

    // ------------------------------------------------------------------
    // Edge records
    // ------------------------------------------------------------------

    localparam integer PWM_RISE  = 0;
    localparam integer PWM_FALL  = 1;
    localparam integer HYST_RISE = 2;
    localparam integer SOK_RISE  = 3;
    localparam integer SOK_FALL  = 4;
    localparam integer GATE_RISE = 5;
    localparam integer GATE_FALL = 6;
    localparam integer VDD_UNDER = 7;    // VDD falls through UVLO_FALL
    localparam integer VDD_OVER  = 8;    // VDD rises through UVLO_RISE
    localparam integer KINDS     = 9;
    localparam integer DEPTH     = 1024;

    real    edge_at   [0:KINDS-1][0:DEPTH-1];
    integer edges     [0:KINDS-1];
    real    high_at   [0:DEPTH-1];       // PWM high time so far, at each HYST rise
    bit     on_falling[0:DEPTH-1];       // ramp falling at each PWM rise
    real    high_total  = 0.0;
    real    last_change = 0.0;
    real    vdd_before  = VDD_PIN;

    initial
        for (int kind = 0; kind < KINDS; kind++)
            edges[kind] = 0;

    task automatic record(input integer kind);
        if (edges[kind] < DEPTH) begin
            edge_at[kind][edges[kind]] = $realtime;
            edges[kind] = edges[kind] + 1;
        end else begin
            check(1'b0, "edge record full");
        end
    endtask

    function automatic real high_so_far;
        return high_total + (pwm === 1'b1 ? $realtime - last_change : 0.0);
    endfunction

    always @(pwm) begin
        if (pwm !== 1'b1)
            high_total = high_total + ($realtime - last_change);
        last_change = $realtime;
    end

    always @(posedge pwm) begin
        if (edges[PWM_RISE] < DEPTH)
            on_falling[edges[PWM_RISE]] = dut.slope < 0.0;
        record(PWM_RISE);
    end
    always @(negedge pwm) record(PWM_FALL);
    always @(posedge hyst) begin
        if (edges[HYST_RISE] < DEPTH)
            high_at[edges[HYST_RISE]] = high_so_far();
        record(HYST_RISE);
    end
    always @(posedge sok)  record(SOK_RISE);
    always @(negedge sok)  record(SOK_FALL);
    always @(posedge gate) record(GATE_RISE);
    always @(negedge gate) record(GATE_FALL);

    always @(vdd) begin
        if (vdd < UVLO_FALL && vdd_before >= UVLO_FALL)
            record(VDD_UNDER);
        if (vdd > UVLO_RISE && vdd_before <= UVLO_RISE)
            record(VDD_OVER);
        vdd_before = vdd;
    end

    function automatic integer count_after(input integer kind, input real from, input real to);
        integer n = 0;
        for (int i = 0; i < edges[kind]; i++)
            if (edge_at[kind][i] > from && edge_at[kind][i] <= to)
                n++;
        return n;
    endfunction

    function automatic integer index_after(input integer kind, input real from);
        for (int i = 0; i < edges[kind]; i++)
            if (edge_at[kind][i] > from)
                return i;
        return -1;
    endfunction

    function automatic real first_after(input integer kind, input real from);
        integer i;
        i = index_after(kind, from);
        return i < 0 ? -1.0 : edge_at[kind][i];
    endfunction

    function automatic real last_edge(input integer kind, input integer back);
        return edges[kind] > back ? edge_at[kind][edges[kind] - 1 - back] : -1.0;
    endfunction

    // shortest interval from an edge of one kind to the next edge of the
    // other, both within (from, to]; 1e9 when there is none
    function automatic real shortest(input integer start_kind, input integer end_kind,
                                     input real from, input real to);
        real best = 1e9;
        real next;
        for (int i = 0; i < edges[start_kind]; i++) begin
            if (edge_at[start_kind][i] > from) begin
                next = first_after(end_kind, edge_at[start_kind][i]);
                if (next > 0.0 && next <= to && next - edge_at[start_kind][i] < best)
                    best = next - edge_at[start_kind][i];
            end
        end
        return best;
    endfunction

    // highest PWM duty of the whole periods between HYST rises in (from, to]
    function automatic real highest_duty(input real from, input real to);
        real best = -1.0;
        for (int i = 0; i + 1 < edges[HYST_RISE]; i++)
            if (edge_at[HYST_RISE][i] > from && edge_at[HYST_RISE][i + 1] <= to)
                if ((high_at[i + 1] - high_at[i]) / (edge_at[HYST_RISE][i + 1] - edge_at[HYST_RISE][i]) > best)
                    best = (high_at[i + 1] - high_at[i]) / (edge_at[HYST_RISE][i + 1] - edge_at[HYST_RISE][i]);
        return best;
    endfunction

    // first PWM pulse after a supervision recovery: after a HYST rise and
    // on a falling ramp
    task automatic check_first_pulse(input real recovered, input string what);
        integer index;
        index = index_after(PWM_RISE, recovered);
        check(index >= 0, $sformatf("no PWM pulse after %s", what));
        if (index >= 0) begin
            check(edge_at[PWM_RISE][index] > first_after(HYST_RISE, recovered)
                  && first_after(HYST_RISE, recovered) > 0.0,
                  $sformatf("first PWM pulse after %s came before a HYST rise", what));
            check(on_falling[index], $sformatf("first PWM pulse after %s not on a falling ramp", what));
        end
    endtask

    // VDD moved linearly to target in SLEW_STEP steps
    task automatic slew(input real target, input real duration);
        real origin;
        integer steps;
        origin = vdd;
        steps  = duration / SLEW_STEP;
        for (int i = 1; i <= steps; i++) begin
            #(SLEW_STEP);
            vdd = origin + (target - origin) * i / steps;
        end
    endtask

    // the sequence lasts about 75 us, so a hang counts as a failure
    initial begin
        #300000;
        $display("FAIL at %0.1f ns: sequence did not finish", $realtime);
        $display("failures = %0d", failures + 1);
        $finish;
    end

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    real enabled, start, stop, rise, fall, down, up, sok_edge, width;
    integer pulses;

    initial begin
        #500;

        // held off
        check(sok === 1'b1, "SOK not high with VDD, VREF and IREF at their pins");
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
        #(OUT_NS + 1.0);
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

        // VC above the peak: a gap forced from every HYST rise
        vc = VC_HIGH;
        #100;
        start = $realtime;
        en = 1'b1;
        #(6 * period_ns);
        stop = $realtime;
        rise = first_after(HYST_RISE, start);
        pulses = count_after(PWM_RISE, start, stop);
        check(pulses >= 5, $sformatf("%0d PWM pulses in six periods with VC above the peak", pulses));
        if (pulses > 0)
            check(first_after(PWM_RISE, start) > rise, "PWM rose before arming with VC above the peak");
        check(count_after(PWM_FALL, rise, stop) >= count_after(HYST_RISE, rise, stop),
              "a period without a PWM gap with VC above the peak");
        width = shortest(PWM_FALL, PWM_RISE, start, stop);
        check(width >= OFF_MIN_NS - TOLERANCE,
              $sformatf("PWM gap of %0.2f ns with VC above the peak", width));
        check(highest_duty(rise, stop) <= MAX_DUTY && highest_duty(rise, stop) > 0.9,
              $sformatf("duty %0.4f with VC above the peak", highest_duty(rise, stop)));
        en = 1'b0;
        #(OUT_NS + 1.0);
        check(pwm === 1'b0, "PWM still high after disable with VC above the peak");
        #(2 * period_ns);

        // runt bands
        runt(vc_upper, "the upper runt band");
        runt(vc_lower, "the lower runt band");
        check(shortest(GATE_FALL, GATE_RISE, 0.0, $realtime) < OFF_MIN_NS,
              "no GATE gap shorter than T_OFF_MIN in the runt cases");
        check(shortest(GATE_RISE, GATE_FALL, 0.0, $realtime) < ON_MIN_NS,
              "no GATE pulse shorter than T_ON_MIN in the runt cases");

        // supply dip between the thresholds, then one below UVLO_FALL
        vc = VC_MID;
        #100;
        en = 1'b1;
        #(4 * period_ns);
        start = $realtime;
        slew(0.5 * (UVLO_RISE + UVLO_FALL), 500.0);
        #2000;
        slew(VDD_PIN, 500.0);
        check(count_after(SOK_FALL, start, $realtime) == 0, "SOK fell with VDD between the thresholds");
        check(count_after(PWM_RISE, start, $realtime) >= 4, "PWM stopped with VDD between the thresholds");

        start = $realtime;
        slew(2.2, 1000.0);
        #3000;
        slew(VDD_PIN, 1000.0);
        #(6 * period_ns);
        down = first_after(VDD_UNDER, start);
        up   = first_after(VDD_OVER, down);
        check(down > 0.0 && up > down, "VDD did not cross both thresholds in the dip");
        supervised(start, down, up, "the supply dip");

        // slow supply rise from 0 with EN high
        en = 1'b0;
        slew(0.0, 500.0);
        #(2 * period_ns);
        en = 1'b1;
        start = $realtime;
        check(sok === 1'b0, "SOK high with VDD at 0");
        slew(VDD_PIN, 10000.0);
        up = first_after(VDD_OVER, start);
        sok_edge = first_after(SOK_RISE, start);
        check(count_after(PWM_RISE, start, up) == 0, "PWM pulse before VDD reached UVLO_RISE");
        check(count_after(PWM_RISE, start, sok_edge) == 0, "PWM pulse before SOK rose at power-up");
        check(sok_edge >= up && sok_edge <= up + SOK_NS + TOLERANCE,
              $sformatf("SOK rose at %0.1f ns, VDD passed UVLO_RISE at %0.1f ns", sok_edge, up));
        #(6 * period_ns);
        check(count_after(PWM_RISE, sok_edge, $realtime) >= 4, "PWM did not start after power-up");
        check_first_pulse(sok_edge, "power-up");

        // references lost while PWM is high
        lose(0, "VREF lost");
        lose(1, "IREF lost");

        en = 1'b0;
        #(OUT_NS + 1.0);
        check(pwm === 1'b0, "PWM still high after the last disable");

        $display("checks %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------

    // VC in a runt band: every pulse and gap at its minimum, none removed
    task automatic runt(input real level, input string what);
        real from, to, high, low;
        integer periods, count;
        vc = level;
        #100;
        from = $realtime;
        en = 1'b1;
        #(8 * period_ns);
        to = $realtime;
        periods = count_after(HYST_RISE, from, to);
        count = count_after(PWM_RISE, from, to);
        check(count >= periods - 1, $sformatf("%0d PWM pulses in %0d periods in %s", count, periods, what));
        high = shortest(PWM_RISE, PWM_FALL, from, to);
        low  = shortest(PWM_FALL, PWM_RISE, from, to);
        check(high >= ON_MIN_NS - TOLERANCE, $sformatf("PWM pulse of %0.2f ns in %s", high, what));
        check(low >= OFF_MIN_NS - TOLERANCE, $sformatf("PWM gap of %0.2f ns in %s", low, what));
        check(highest_duty(first_after(HYST_RISE, from), to) <= MAX_DUTY,
              $sformatf("duty %0.4f in %s", highest_duty(first_after(HYST_RISE, from), to), what));
        en = 1'b0;
        #(2 * period_ns);
    endtask

    // PWM low from SOK's fall until SOK is back, then a normal start
    task automatic supervised(input real from, input real under, input real over, input string what);
        real sok_low, sok_high;
        sok_low  = first_after(SOK_FALL, from);
        sok_high = first_after(SOK_RISE, sok_low);
        check(sok_low >= under && sok_low <= under + SOK_NS + TOLERANCE,
              $sformatf("SOK fell at %0.1f ns in %s, VDD passed UVLO_FALL at %0.1f ns", sok_low, what, under));
        check(sok_high >= over && sok_high <= over + SOK_NS + TOLERANCE,
              $sformatf("SOK rose at %0.1f ns in %s, VDD passed UVLO_RISE at %0.1f ns", sok_high, what, over));
        check(count_after(PWM_RISE, under, sok_high) == 0, $sformatf("PWM pulse in %s", what));
        check(level_at(sok_low + OUT_NS + TOLERANCE) == 1'b0,
              $sformatf("PWM not low once SOK fell in %s", what));
        check_first_pulse(sok_high, what);
    endtask

    // one reference dropped while PWM is high, 2 us held, then restored
    task automatic lose(input bit current, input string what);
        real loss, sok_low, sok_high;
        vc = VC_MID;
        #(4 * period_ns);
        fork
            @(posedge pwm);
            #(2 * period_ns);
        join_any
        disable fork;
        #(0.2 * period_ns);
        check(pwm === 1'b1, $sformatf("PWM not high before %s", what));
        loss = $realtime;
        if (current)
            iref = 0.0;
        else
            vref = 0.0;
        #2000;
        sok_low = first_after(SOK_FALL, loss);
        check(sok_low >= loss && sok_low <= loss + SOK_NS + TOLERANCE,
              $sformatf("SOK fell at %0.1f ns after %s at %0.1f ns", sok_low, what, loss));
        check(level_at(sok_low + OUT_NS + TOLERANCE) == 1'b0, $sformatf("PWM not low once SOK fell, %s", what));
        check(count_after(PWM_RISE, sok_low, $realtime) == 0, $sformatf("PWM pulse after %s", what));
        check(pwm === 1'b0, $sformatf("PWM not low 2 us after %s", what));
        iref = IREF_PIN;
        vref = VREF_PIN;
        #(6 * period_ns);
        sok_high = first_after(SOK_RISE, loss);
        check(sok_high > 0.0, $sformatf("SOK not back after %s", what));
        check_first_pulse(sok_high, what);
    endtask

    // PWM level at a past time, from the edge records
    function automatic logic level_at(input real moment);
        real rise_before = -1.0;
        real fall_before = -1.0;
        for (int i = 0; i < edges[PWM_RISE]; i++)
            if (edge_at[PWM_RISE][i] <= moment)
                rise_before = edge_at[PWM_RISE][i];
        for (int i = 0; i < edges[PWM_FALL]; i++)
            if (edge_at[PWM_FALL][i] <= moment)
                fall_before = edge_at[PWM_FALL][i];
        return rise_before > fall_before;
    endfunction

endmodule
