// ------------------------------------------------------------------
// pwm_ctrl_reset.sv   reset test of the control logic
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module pwm_ctrl_reset;

    logic en;
    logic hyst;
    logic cmp;
    logic reset;
    logic selh;
    logic sell;
    logic gate;

    int unknown_outputs = 0;
    int checks          = 0;
    int log_file;

    pwm_ctrl dut (
        .en    (en),
        .hyst  (hyst),
        .cmp   (cmp),
        .reset (reset),
        .selh  (selh),
        .sell  (sell),
        .gate  (gate)
    );

    // count unknown outputs at one input state
    task automatic check(input string label);
        int unknown;
        unknown = $isunknown(reset) + $isunknown(selh) + $isunknown(sell) + $isunknown(gate);
        unknown_outputs += unknown;
        checks += 1;
        $fdisplay(log_file, "%-24s en %b hyst %b cmp %b | reset %b selh %b sell %b gate %b armed %b | unknown %0d",
                  label, en, hyst, cmp, reset, selh, sell, gate, dut.armed, unknown);
    endtask

    initial begin
        string log_name;

        if (!$value$plusargs("log=%s", log_name))
            log_name = "pwm_ctrl_reset.log";
        log_file = $fopen(log_name, "w");
        if (log_file == 0) begin
            $display("cannot open %s", log_name);
            $fatal(1);
        end

        // disabled from the start, other inputs unknown
        en   = 1'b0;
        hyst = 1'bx;
        cmp  = 1'bx;
        #10 check("start");

        // every level of HYST and CMP while disabled
        walk("walk");

        // armed, then disabled with the other inputs unknown
        hyst = 1'b0;
        cmp  = 1'b0;
        #10 en = 1'b1;
        #10 hyst = 1'b1;
        #10 hyst = 1'b0;
        #10 en = 1'b0;
        hyst = 1'bx;
        cmp  = 1'bx;
        #10 check("after disable");
        walk("walk after disable");

        $fdisplay(log_file, "%0d checks, %0d unknown outputs", checks, unknown_outputs);
        $fclose(log_file);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    // HYST and CMP through 0, 1, x and z each, EN as it stands
    task automatic walk(input string label);
        logic [1:0] levels [4];
        levels = '{2'b00, 2'b01, 2'b10, 2'b11};
        foreach (levels[i]) begin
            foreach (levels[j]) begin
                hyst = level(levels[i]);
                cmp  = level(levels[j]);
                #10 check(label);
            end
        end
    endtask

    // 0, 1, x and z from a two-bit code
    function automatic logic level(input logic [1:0] code);
        case (code)
            2'b00:   return 1'b0;
            2'b01:   return 1'b1;
            2'b10:   return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

endmodule
