// ------------------------------------------------------------------
// pwm_ctrl_reset.sv   reset test of the control logic
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module pwm_ctrl_reset;

    logic en;
    logic sok;
    logic hyst;
    logic cmp;
    logic reset;
    logic selh;
    logic sell;
    logic gate;
    logic en_int;

    int unknown_outputs = 0;
    int checks          = 0;
    int log_file;

    localparam bit WALK_SOK = 1'b0;
    localparam bit WALK_EN  = 1'b1;

    pwm_ctrl dut (
        .en     (en),
        .sok    (sok),
        .hyst   (hyst),
        .cmp    (cmp),
        .reset  (reset),
        .selh   (selh),
        .sell   (sell),
        .gate   (gate),
        .en_int (en_int)
    );

    // count unknown outputs at one input state
    task automatic check(input string label);
        int unknown;
        unknown = $isunknown(reset) + $isunknown(selh) + $isunknown(sell) + $isunknown(gate)
                + $isunknown(en_int);
        unknown_outputs += unknown;
        checks += 1;
        $fdisplay(log_file, "%-28s en %b sok %b hyst %b cmp %b | reset %b selh %b sell %b gate %b en_int %b armed %b | unknown %0d",
                  label, en, sok, hyst, cmp, reset, selh, sell, gate, en_int, dut.armed, unknown);
    endtask

    // armed by one HYST pulse with both enables high
    task automatic arm;
        hyst = 1'b0;
        cmp  = 1'b0;
        sok  = 1'b1;
        #10 en = 1'b1;
        #10 hyst = 1'b1;
        #10 hyst = 1'b0;
        #10;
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
        sok  = 1'bx;
        hyst = 1'bx;
        cmp  = 1'bx;
        #10 check("start");
        walk("walk", WALK_SOK);

        // armed, then disabled with the other inputs unknown
        arm();
        en   = 1'b0;
        sok  = 1'bx;
        hyst = 1'bx;
        cmp  = 1'bx;
        #10 check("after disable");
        walk("walk after disable", WALK_SOK);

        // enabled while the supply is not good
        en   = 1'b1;
        sok  = 1'b0;
        hyst = 1'bx;
        cmp  = 1'bx;
        #10 check("supply not good");
        walk("walk supply not good", WALK_EN);

        // armed, then SOK falls with EN high
        arm();
        sok  = 1'b0;
        hyst = 1'bx;
        cmp  = 1'bx;
        #10 check("after supply loss");
        walk("walk after supply loss", WALK_EN);

        $fdisplay(log_file, "%0d checks, %0d unknown outputs", checks, unknown_outputs);
        $fclose(log_file);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    // HYST, CMP and one enable through 0, 1, x and z each, while the
    // other enable holds EN_INT low
    task automatic walk(input string label, input bit which);
        logic [1:0] levels [4];
        levels = '{2'b00, 2'b01, 2'b10, 2'b11};
        foreach (levels[i]) begin
            foreach (levels[j]) begin
                foreach (levels[k]) begin
                    hyst = level(levels[i]);
                    cmp  = level(levels[j]);
                    if (which == WALK_EN)
                        en = level(levels[k]);
                    else
                        sok = level(levels[k]);
                    #10 check(label);
                end
            end
        end
        if (which == WALK_EN)
            en = 1'b1;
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
