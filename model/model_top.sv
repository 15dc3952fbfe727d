// ------------------------------------------------------------------
// model_top.sv   model testbench driven from a schedule file
// ------------------------------------------------------------------

`timescale 1ns / 1fs

module model_top;

    parameter real RISE_PER_AMP = 2.6e11;
    parameter real SINK_RATIO   = 4.0;
    parameter real VH_PER_VREF  = 1.0;
    parameter real VL_PER_VREF  = 0.25;
    parameter real T1           = 10e-9;
    parameter real T2           = 8e-9;
    parameter real CMP_RISE     = 8e-9;
    parameter real CMP_FALL     = 8e-9;
    parameter real OUT_RISE     = 3e-9;
    parameter real OUT_FALL     = 3e-9;
    parameter real UVLO_RISE    = 2.75;
    parameter real UVLO_FALL    = 2.55;
    parameter real VREF_OK      = 0.9;
    parameter real IREF_OK      = 5e-6;
    parameter real SOK_DELAY    = 0.0;
    parameter real T_ON_MIN     = 25e-9;
    parameter real T_OFF_MIN    = 25e-9;
    parameter real VDD_PIN      = 3.3;      // V
    parameter real VREF_PIN     = 1.2;      // V
    parameter real IREF_PIN     = 10.2e-6;  // A

    real  vdd, vref, iref, vc;
    logic en, pwm, sok;

    todramp_pwm_model #(
        .RISE_PER_AMP (RISE_PER_AMP),
        .SINK_RATIO   (SINK_RATIO),
        .VH_PER_VREF  (VH_PER_VREF),
        .VL_PER_VREF  (VL_PER_VREF),
        .T1           (T1),
        .T2           (T2),
        .CMP_RISE     (CMP_RISE),
        .CMP_FALL     (CMP_FALL),
        .OUT_RISE     (OUT_RISE),
        .OUT_FALL     (OUT_FALL),
        .UVLO_RISE    (UVLO_RISE),
        .UVLO_FALL    (UVLO_FALL),
        .VREF_OK      (VREF_OK),
        .IREF_OK      (IREF_OK),
        .SOK_DELAY    (SOK_DELAY),
        .T_ON_MIN     (T_ON_MIN),
        .T_OFF_MIN    (T_OFF_MIN)
    ) u_model (
        .VDD  (vdd),
        .VREF (vref),
        .IREF (iref),
        .VC   (vc),
        .EN   (en),
        .PWM  (pwm),
        .SOK  (sok)
    );

    // ------------------------------------------------------------------
    // Edge log
    // ------------------------------------------------------------------

    always @(pwm)
        $display("pwm %.6f %b", $realtime, pwm);

    always @(u_model.hyst)
        $display("hyst %.6f %b", $realtime, u_model.hyst);

    always @(sok)
        $display("sok %.6f %b", $realtime, sok);

    // ------------------------------------------------------------------
    // Schedule: lines of "vdd|vref|iref|vc|en|stop TIME_NS VALUE", in
    // time order, VREF in V and IREF in A
    // ------------------------------------------------------------------

    initial begin : schedule
        reg [8*8:1] kind;
        reg [8*256:1] path;
        integer file, count;
        real moment, value;

        vdd  = VDD_PIN;
        vref = VREF_PIN;
        iref = IREF_PIN;
        vc   = 0.0;
        en   = 1'b0;

        if (!$value$plusargs("schedule=%s", path))
            $fatal(1, "no +schedule= file given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open schedule %0s", path);

        forever begin
            count = $fscanf(file, "%s %f %f\n", kind, moment, value);
            if (count != 3)
                $fatal(1, "schedule line unreadable or no stop line");
            if (moment < $realtime)
                $fatal(1, "schedule out of time order at %f ns", moment);
            #(moment - $realtime);
            case (kind)
                "vdd":   vdd = value;
                "vref":  vref = value;
                "iref":  iref = value;
                "vc":    vc = value;
                "en":    en = value > 0.5;
                "stop":  $finish(0);
                default: $fatal(1, "unknown schedule entry %0s", kind);
            endcase
        end
    end

endmodule
