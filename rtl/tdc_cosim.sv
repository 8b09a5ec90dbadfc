`timescale 1ns/10ps

// d_cosim maps its bridge lists most significant bit first
module tdc_cosim #(
    parameter real OUTPUT_DELAY = 0.0,
    parameter real INTERNAL_DELAY = 0.0
) (
    input  logic [13:0] din,
    output logic [9:0]  dout
);

    logic       tc;
    logic       hold;
    logic       pfd_clr;
    logic       valid;
    logic [5:0] code;

    tdc_logic #(
        .OUTPUT_DELAY   (OUTPUT_DELAY),
        .INTERNAL_DELAY (INTERNAL_DELAY)
    ) logic_core (
        .rst     (!(din[13] && din[12])),
        .ck_a    (din[11]),
        .ck_b    (din[10]),
        .stop_ck (din[9]),
        .ref_ck  (din[8]),
        .arb     (din[7:0]),
        .tc      (tc),
        .hold    (hold),
        .pfd_clr (pfd_clr),
        .code    (code),
        .valid   (valid)
    );

    assign dout = {tc, hold, pfd_clr, valid, code};

endmodule
