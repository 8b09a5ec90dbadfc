`timescale 1ns/1fs

module logic_reset_tb;

    parameter real OUTPUT_DELAY_PS = 0.0;
    parameter real INTERNAL_DELAY_PS = 0.0;
    // 1 releases the reset with EN, RST_N held high; 0 with RST_N, EN held high
    parameter bit  RELEASE_FROM_EN = 1'b1;

    localparam real LSB = 0.3125;
    localparam real PERIOD = 64 * LSB;
    localparam real SETTLE = 2.0;
    localparam int  FRAMES = 56;

    `include "tdc_model_pins.svh"

    // the logic's outputs as d_cosim sees them, through tdc_cosim
    wire [9:0] outputs = model.logic_core.dout;

    // unknown bits after the reset has had time to act

    real  reset_time = 1.0e9;
    logic [9:0] ever_unknown = 10'b0;
    int   valid_codes = 0;

    function automatic string bit_name(input int i);
        case (i)
            9: return "tc";
            8: return "hold";
            7: return "pfd_clr";
            6: return "valid";
            default: return $sformatf("code[%0d]", i);
        endcase
    endfunction

    task automatic look(input string when);
        for (int i = 0; i < 10; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !ever_unknown[i]) begin
                ever_unknown[i] = 1'b1;
                $display("UNKNOWN %s %s at %0.3f ns", bit_name(i), when, $realtime);
            end
        end
    endtask

    always @(outputs) begin
        if ($realtime >= reset_time + SETTLE) look("after reset");
    end

    initial begin
        wait (model.loaded);

        // the reset alone, the rest still unknown
        #2.0;
        if (RELEASE_FROM_EN) en = 1'b0;
        else rst_n = 1'b0;
        reset_time = $realtime;
        wait_until(reset_time + SETTLE);
        look("with only the reset driven");

        // the other pins, with the reset still asserted
        #1.0;
        stop_pin = 1'b0;
        ref_pin = 1'b0;
        #2.0;
        if (RELEASE_FROM_EN) rst_n = 1'b1;
        else en = 1'b1;
        fork
            drive_reference(PERIOD, 1.0);
        join_none

        // release, once with REF high and once with it low
        if (RELEASE_FROM_EN) begin
            wait_until(3 * PERIOD + 4.0);
            en = 1'b1;
        end else begin
            wait_until(3 * PERIOD + 14.0);
            rst_n = 1'b1;
        end
        look("at the release");

        // a stop every frame past the hold-off, codes 33 n + 11 mod 64
        for (int n = 0; n < FRAMES; n++) begin
            real stop_time;

            stop_time = (4 + n) * PERIOD + ((33 * n + 11) % 64 + 0.5) * LSB;
            wait_until(stop_time);
            stop_pin = 1'b1;
            #2.0;
            stop_pin = 1'b0;
            wait_until(stop_time + 10.0);
            if (valid === 1'b1 && code === 6'((33 * n + 11) % 64)) valid_codes++;
        end
        #(2 * PERIOD);
        look("at the end");

        $display("launches = %0d", model.launches);
        $display("valid_codes = %0d", valid_codes);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
