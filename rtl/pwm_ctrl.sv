// ------------------------------------------------------------------
// pwm_ctrl.sv   reset, tap select and output gating of the PWM
// ------------------------------------------------------------------

module pwm_ctrl (
    input  logic en,
    input  logic hyst,
    input  logic cmp,
    output logic reset,
    output logic selh,
    output logic sell,
    output logic gate
);

    logic armed;

    // arming flop
    always_ff @(posedge hyst or negedge en) begin
        if (!en)
            armed <= 1'b0;
        else
            armed <= 1'b1;
    end

    // reset and tap select
    assign reset = hyst | ~en;
    assign selh  = ~hyst | ~en;
    assign sell  = ~selh;

    assign gate = en & armed & ~cmp;

endmodule
