// ------------------------------------------------------------------
// pwm_ctrl.sv   reset, tap select and output gating of the PWM
// ------------------------------------------------------------------

module pwm_ctrl (
    input  logic en,
    input  logic sok,
    input  logic hyst,
    input  logic cmp,
    output logic reset,
    output logic selh,
    output logic sell,
    output logic gate,
    output logic en_int
);

    logic armed;

    // internal enable
    assign en_int = en & sok;

    // arming flop
    always_ff @(posedge hyst or negedge en_int) begin
        if (!en_int)
            armed <= 1'b0;
        else
            armed <= 1'b1;
    end

    // reset and tap select
    assign reset = hyst | ~en_int;
    assign selh  = ~hyst | ~en_int;
    assign sell  = ~selh;

    assign gate = en_int & armed & ~cmp;

endmodule
