// ------------------------------------------------------------------
// todramp_pwm_model.sv   real-number model of the PWM generator
// ------------------------------------------------------------------

`timescale 1ns / 1fs

module todramp_pwm_model #(
    parameter real RISE_PER_AMP = 2.6e11,   // V/s per A of IREF
    parameter real SINK_RATIO   = 4.0,      // k
    parameter real VH_PER_VREF  = 1.0,
    parameter real VL_PER_VREF  = 0.25,
    parameter real T1           = 10e-9,    // s, VH to ramp peak
    parameter real T2           = 8e-9,     // s, VL to ramp valley
    parameter real CMP_RISE     = 8e-9,     // s
    parameter real CMP_FALL     = 8e-9,     // s
    parameter real OUT_RISE     = 3e-9,     // s, CMP to PWM
    parameter real OUT_FALL     = 3e-9,     // s
    parameter real UVLO_RISE    = 2.75,     // V
    parameter real UVLO_FALL    = 2.55,     // V
    parameter real VREF_OK      = 0.9,      // V
    parameter real IREF_OK      = 5e-6,     // A
    parameter real SOK_DELAY    = 0.0,      // s
    parameter real T_ON_MIN     = 25e-9,    // s
    parameter real T_OFF_MIN    = 25e-9     // s
) (
    input  real  VDD,
    input  real  VREF,
    input  real  IREF,
    input  real  VC,
    input  logic EN,
    output logic PWM,
    output logic SOK
);

    // ------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------

    localparam real NS      = 1e9;
    localparam real STEP_NS = 1e-6;       // one time unit, 1 fs
    localparam real NEVER   = 1e15;

    real  ramp;           // V, at time marked
    real  marked;         // ns
    real  slope;          // V/ns, signed
    real  vh, vl, vth;
    logic hyst, cmp;
    logic above_threshold, above_control;
    logic hyst_next, cmp_next;
    real  hyst_due, cmp_due;    // ns, NEVER when idle

    logic supply_high;
    logic good = 1'b0;
    logic limited;

    wire reset, selh, sell, gate, en_int;

    pwm_ctrl u_ctrl (
        .en     (EN),
        .sok    (SOK),
        .hyst   (hyst),
        .cmp    (cmp),
        .reset  (reset),
        .selh   (selh),
        .sell   (sell),
        .gate   (gate),
        .en_int (en_int)
    );

    // ------------------------------------------------------------------
    // Supervision
    // ------------------------------------------------------------------

    // undervoltage comparator with hysteresis, reference and bias checks
    initial begin
        supply_high = 1'b0;
        forever begin
            if (VDD > UVLO_RISE)
                supply_high = 1'b1;
            else if (VDD < UVLO_FALL)
                supply_high = 1'b0;
            good = supply_high && VREF > VREF_OK && IREF > IREF_OK;
            @(VDD or VREF or IREF);
        end
    end

    // SOK follows a condition only once it has held for SOK_DELAY
    initial begin
        SOK = 1'b0;
        forever begin
            if (good !== SOK) begin
                fork
                    #(SOK_DELAY * NS) SOK = good;
                    @(good);
                join_any
                disable fork;
            end else begin
                @(good);
            end
        end
    end

    // ------------------------------------------------------------------
    // Ramp and comparators
    // ------------------------------------------------------------------

    // time from now until the ramp passes level, NEVER if it moves away
    function automatic real time_to(input real level);
        if (slope > 0.0 && ramp < level)
            return (level - ramp) / slope + STEP_NS;
        if (slope < 0.0 && ramp > level)
            return (ramp - level) / -slope + STEP_NS;
        return NEVER;
    endfunction

    function automatic real earliest(input real a, input real b);
        return a < b ? a : b;
    endfunction

    initial begin
        real now, rise, wait_ns;

        ramp     = 0.0;
        marked   = 0.0;
        slope    = 0.0;
        hyst     = 1'b0;
        cmp      = 1'b0;
        hyst_due = NEVER;
        cmp_due  = NEVER;
        above_threshold = 1'b0;
        above_control   = 1'b0;

        forever begin
            now    = $realtime;
            ramp   = ramp + slope * (now - marked);
            marked = now;
            if (ramp < 0.0)
                ramp = 0.0;

            // delayed comparator outputs that fall due now
            if (hyst_due <= now) begin
                hyst     = hyst_next;
                hyst_due = NEVER;
            end
            if (cmp_due <= now) begin
                cmp     = cmp_next;
                cmp_due = NEVER;
            end

            // RESET turns the 1:k sink on, so the ramp falls at (k - 1) I/CR.
            // Both currents are copies of IREF, so both slopes follow it.
            rise = IREF > 0.0 ? RISE_PER_AMP * IREF / NS : 0.0;
            if (!reset)
                slope = rise;
            else if (ramp > 0.0)
                slope = -(SINK_RATIO - 1.0) * rise;
            else
                slope = 0.0;

            vh  = VREF > 0.0 ? VH_PER_VREF * VREF : 0.0;
            vl  = VREF > 0.0 ? VL_PER_VREF * VREF : 0.0;
            vth = selh ? vh : vl;

            // hysteretic comparator, RAMP against the selected tap
            if ((ramp > vth) != above_threshold) begin
                above_threshold = ramp > vth;
                if (above_threshold == hyst) begin
                    hyst_due = NEVER;
                end else begin
                    hyst_next = above_threshold;
                    hyst_due  = now + (above_threshold ? T1 : T2) * NS;
                end
            end

            // PWM comparator, RAMP against VC
            if ((ramp > VC) != above_control) begin
                above_control = ramp > VC;
                if (above_control == cmp) begin
                    cmp_due = NEVER;
                end else begin
                    cmp_next = above_control;
                    cmp_due  = now + (above_control ? CMP_RISE : CMP_FALL) * NS;
                end
            end

            wait_ns = earliest(time_to(vth), time_to(VC));
            if (slope < 0.0)
                wait_ns = earliest(wait_ns, ramp / -slope + STEP_NS);
            wait_ns = earliest(wait_ns, earliest(hyst_due, cmp_due) - now);
            if (wait_ns < STEP_NS)
                wait_ns = STEP_NS;

            // next crossing, due output or input change, whichever is first
            fork
                #(wait_ns);
                @(VREF or IREF or VC or en_int or reset or selh);
            join_any
            disable fork;
        end
    end

    // ------------------------------------------------------------------
    // Pulse limiter
    // ------------------------------------------------------------------

    // LIMITED follows GATE, but holds each of its own levels for at least
    // T_ON_MIN or T_OFF_MIN, and a HYST rise while it is high forces a gap.
    // EN_INT low clears both timers. A forced gap of zero length is none,
    // so the stage is transparent with both times at zero.
    initial begin
        real now, on_until, off_until, wait_ns;
        bit  gap_due, hyst_rose;
        logic was_limited;

        limited   = 1'b0;
        on_until  = 0.0;
        off_until = 0.0;
        gap_due   = 1'b0;
        hyst_rose = 1'b0;

        forever begin
            now         = $realtime;
            was_limited = limited;
            if (hyst_rose && limited && T_OFF_MIN > 0.0)
                gap_due = 1'b1;

            if (en_int !== 1'b1) begin
                limited   = 1'b0;
                gap_due   = 1'b0;
                on_until  = now;
                off_until = now;
            end else if (limited) begin
                if ((gate !== 1'b1 || gap_due) && now >= on_until) begin
                    limited   = 1'b0;
                    gap_due   = 1'b0;
                    off_until = now + T_OFF_MIN * NS;
                end
            end else if (gate === 1'b1 && now >= off_until) begin
                limited  = 1'b1;
                on_until = now + T_ON_MIN * NS;
            end

            // a level that changed is evaluated again before any wait
            wait_ns   = (limited ? on_until : off_until) - now;
            hyst_rose = 1'b0;
            if (limited !== was_limited) begin
                continue;
            end else if (wait_ns > 0.0) begin
                // a remainder under the 1 fs precision would be a zero delay
                // and spin at the same time, so it waits one step
                if (wait_ns < STEP_NS)
                    wait_ns = STEP_NS;
                fork
                    #(wait_ns);
                    @(gate or en_int);
                    @(posedge hyst) hyst_rose = 1'b1;
                join_any
                disable fork;
            end else begin
                fork
                    @(gate or en_int);
                    @(posedge hyst) hyst_rose = 1'b1;
                join_any
                disable fork;
            end
        end
    end

    // ------------------------------------------------------------------
    // Output path
    // ------------------------------------------------------------------

    // pwm_ctrl, pulse limiter and output_buffer delays lumped at the output,
    // with EN_INT gating the buffer input. Started by a loop rather than
    // always @, so the levels at time zero are not missed.
    initial forever begin
        if (en_int === 1'b0 || limited === 1'b0)
            PWM <= #(OUT_FALL * NS) 1'b0;
        else if (en_int === 1'b1 && limited === 1'b1)
            PWM <= #(OUT_RISE * NS) 1'b1;
        else
            PWM <= 1'bx;
        @(limited or en_int);
    end

endmodule
