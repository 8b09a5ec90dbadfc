`timescale 1ns/10ps

// Timed simulation defines TDC_LOGIC_TIMED, which gives every register its delay. Synthesis
// sees plain assignments, because read_slang rejects delays.
`ifdef TDC_LOGIC_TIMED
`define TDC_AFTER(delay) #(delay)
`else
`define TDC_AFTER(delay)
`endif

module tdc_logic #(
    // An internal register's delay also carries the setup (or less the hold) of the register
    // that samples it.
    parameter real OUTPUT_DELAY = 0.0,
    parameter real INTERNAL_DELAY = 0.0
) (
    input  logic       rst,
    input  logic       ck_a,
    input  logic       ck_b,
    input  logic       stop_ck,
    input  logic       ref_ck,
    input  logic [7:0] arb,
    output logic       tc,
    output logic       hold,
    output logic       pfd_clr,
    output logic [5:0] code,
    output logic       valid
);

    localparam int HOLDOFF_PERIODS = 48;

    logic       ref_fell;
    logic       clear_a;
    logic       clear_b;

    logic [2:0] count_a;
    logic [2:0] count_b;
    logic       armed;

    logic [2:0] stop_a;
    logic [2:0] stop_b;
    logic       stop_toggle;

    logic [2:0] stop_sync;
    logic [7:0] arb_held;
    logic [2:0] stop_a_held;
    logic [2:0] stop_b_held;
    logic [6:0] frames;
    logic [1:0] code_age;

    // launch
    // The ring starts only on a rising reference edge that follows a falling one, because the
    // edge receiver passes a false rising edge when EN rises with REF high.

    always_ff @(negedge ref_ck or posedge rst) begin
        if (rst) begin
            ref_fell <= `TDC_AFTER(INTERNAL_DELAY) 1'b0;
        end else begin
            ref_fell <= `TDC_AFTER(INTERNAL_DELAY) 1'b1;
        end
    end

    always_ff @(posedge ref_ck or posedge rst) begin
        if (rst) begin
            hold <= `TDC_AFTER(OUTPUT_DELAY) 1'b1;
        end else if (ref_fell) begin
            hold <= `TDC_AFTER(OUTPUT_DELAY) 1'b0;
        end
    end

    // Counter B is released at the falling reference edge, well before its first edge at
    // crossing 4, which a release from the launching edge would miss at the slow corner. The
    // parked ring gives phase 3 no rising edge between the two reference edges.
    assign clear_a = rst | hold;
    assign clear_b = rst | !ref_fell;

    // counter b and terminal count

    always_ff @(posedge ck_b or posedge clear_b) begin
        if (clear_b) begin
            count_b <= `TDC_AFTER(INTERNAL_DELAY) 3'd0;
            tc      <= `TDC_AFTER(OUTPUT_DELAY) 1'b0;
        end else begin
            count_b <= `TDC_AFTER(INTERNAL_DELAY) count_b + 3'd1;
            tc      <= `TDC_AFTER(OUTPUT_DELAY) (count_b == 3'd6);
        end
    end

    // stop capture

    always_ff @(posedge stop_ck or posedge clear_a) begin
        if (clear_a) begin
            stop_a      <= `TDC_AFTER(INTERNAL_DELAY) 3'd0;
            stop_b      <= `TDC_AFTER(INTERNAL_DELAY) 3'd0;
            stop_toggle <= `TDC_AFTER(INTERNAL_DELAY) 1'b0;
        end else begin
            stop_a      <= `TDC_AFTER(INTERNAL_DELAY) count_a;
            stop_b      <= `TDC_AFTER(INTERNAL_DELAY) count_b;
            stop_toggle <= `TDC_AFTER(INTERNAL_DELAY) !stop_toggle;
        end
    end

    // bubble filter and decode

    logic [7:0] majority;
    logic [7:0] falling;
    logic [2:0] fine;
    logic [2:0] coarse;
    logic       good;

    always_comb begin
        for (int k = 0; k < 8; k++) begin
            majority[k] = (arb_held[(k + 7) % 8] & arb_held[k]) | (arb_held[k] & arb_held[(k + 1) % 8])
                        | (arb_held[(k + 7) % 8] & arb_held[(k + 1) % 8]);
        end
        for (int k = 0; k < 8; k++) begin
            falling[k] = majority[(k + 7) % 8] & !majority[k];
        end
    end

    assign fine[0] = falling[1] | falling[3] | falling[5] | falling[7];
    assign fine[1] = falling[2] | falling[3] | falling[6] | falling[7];
    assign fine[2] = falling[4] | falling[5] | falling[6] | falling[7];
    assign good = (falling != 8'd0) && ((falling & (falling - 8'd1)) == 8'd0);

    // Counter B is read for f of 0 to 3 and counter A for f of 4 to 7, so each is read at least
    // half a ring cycle after its edge. With setup, A settles 1.05 ns after its clock at the
    // slow corner.
    assign coarse = fine[2] ? stop_a_held : stop_b_held;

    // frame of a conversion, hold-off and a period without a stop
    // A conversion is decoded one to three A cycles after its own, so a coarse count above the
    // present count of A belongs to the previous frame. The previous frame's conversions are all
    // in by A = 2, where a code older than the previous frame loses VALID.

    logic       wrap;
    logic       same_frame;
    logic       converted;
    logic       holdoff_done;
    logic [1:0] base_age;
    logic [1:0] next_age;

    assign wrap = (count_a == 3'd7);
    assign same_frame = (coarse <= count_a);
    assign converted = (stop_sync[2] != stop_sync[1]);
    assign holdoff_done = same_frame ? (frames >= 7'(HOLDOFF_PERIODS)) : (frames >= 7'(HOLDOFF_PERIODS + 1));
    assign base_age = (converted && good) ? {1'b0, !same_frame} : code_age;
    assign next_age = (wrap && base_age != 2'd2) ? base_age + 2'd1 : base_age;

    // counter a and everything read on ck_a

    logic [2:0] next_a;
    logic       next_armed;

    assign next_a = count_a + 3'd1;
    assign next_armed = armed | (next_a == 3'd3);

    always_ff @(posedge ck_a or posedge clear_a) begin
        if (clear_a) begin
            count_a     <= `TDC_AFTER(INTERNAL_DELAY) 3'd0;
            armed       <= `TDC_AFTER(INTERNAL_DELAY) 1'b0;
            pfd_clr     <= `TDC_AFTER(OUTPUT_DELAY) 1'b1;
            stop_sync   <= `TDC_AFTER(INTERNAL_DELAY) 3'b000;
            arb_held    <= `TDC_AFTER(INTERNAL_DELAY) 8'h00;
            stop_a_held <= `TDC_AFTER(INTERNAL_DELAY) 3'd0;
            stop_b_held <= `TDC_AFTER(INTERNAL_DELAY) 3'd0;
            frames      <= `TDC_AFTER(INTERNAL_DELAY) 7'd0;
            code_age    <= `TDC_AFTER(INTERNAL_DELAY) 2'd2;
            code        <= `TDC_AFTER(OUTPUT_DELAY) 6'd0;
            valid       <= `TDC_AFTER(OUTPUT_DELAY) 1'b0;
        end else begin
            count_a   <= `TDC_AFTER(INTERNAL_DELAY) next_a;
            armed     <= `TDC_AFTER(INTERNAL_DELAY) next_armed;
            pfd_clr   <= `TDC_AFTER(OUTPUT_DELAY) !next_armed || (next_a == 3'd2);

            // The stop capture is copied on every edge. The decode reads the copy taken one edge
            // after the synchroniser's first stage saw the stop, when the capture has settled.
            stop_sync   <= `TDC_AFTER(INTERNAL_DELAY) {stop_sync[1:0], stop_toggle};
            arb_held    <= `TDC_AFTER(INTERNAL_DELAY) arb;
            stop_a_held <= `TDC_AFTER(INTERNAL_DELAY) stop_a;
            stop_b_held <= `TDC_AFTER(INTERNAL_DELAY) stop_b;

            if (wrap && frames != 7'(HOLDOFF_PERIODS + 1)) begin
                frames <= `TDC_AFTER(INTERNAL_DELAY) frames + 7'd1;
            end
            code_age <= `TDC_AFTER(INTERNAL_DELAY) next_age;

            if (converted) begin
                if (good) begin
                    code  <= `TDC_AFTER(OUTPUT_DELAY) {coarse, fine};
                    valid <= `TDC_AFTER(OUTPUT_DELAY) holdoff_done;
                end else begin
                    valid <= `TDC_AFTER(OUTPUT_DELAY) 1'b0;
                end
            end else if (count_a == 3'd2 && next_age == 2'd2) begin
                valid <= `TDC_AFTER(OUTPUT_DELAY) 1'b0;
            end
        end
    end

endmodule
