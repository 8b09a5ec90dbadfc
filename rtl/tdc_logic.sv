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
    logic       launched;
    logic       clear_a;
    logic       clear_b;

    logic [2:0] count_a;
    logic [2:0] count_b;
    logic [2:0] cycle;
    logic       armed;
    logic       wrap;

    logic [2:0] stop_a;
    logic [2:0] stop_b;
    logic       stop_toggle;

    logic [1:0] stop_sync;
    logic       converted;
    logic [2:0] fine_held;
    logic       select_b;
    logic [1:0] one_edge_held;
    logic       half_without_edge;
    logic [2:0] stop_a_held;
    logic [2:0] stop_b_held;
    logic       same_frame_a;
    logic       same_frame_b;

    logic [5:0] frames;
    logic       frames_low_full;
    logic       frames_last;
    logic       holdoff_current;
    logic       holdoff_previous;
    logic       recent;
    logic       previous;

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

    // hold is kept inverted in a reset flip-flop, whose clock to Q at the slow corner is shorter
    // than that of a set flip-flop.
    always_ff @(posedge ref_ck or posedge rst) begin
        if (rst) begin
            launched <= `TDC_AFTER(OUTPUT_DELAY) 1'b0;
        end else if (ref_fell) begin
            launched <= `TDC_AFTER(OUTPUT_DELAY) 1'b1;
        end
    end

    assign hold = !launched;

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

    // bubble filter and fine decode

    logic [7:0] majority;
    logic [7:0] falling;
    logic [2:0] fine;
    logic [1:0] one_edge;
    logic [1:0] no_edge;

    always_comb begin
        for (int k = 0; k < 8; k++) begin
            majority[k] = (arb[(k + 7) % 8] & arb[k]) | (arb[k] & arb[(k + 1) % 8])
                        | (arb[(k + 7) % 8] & arb[(k + 1) % 8]);
        end
        for (int k = 0; k < 8; k++) begin
            falling[k] = majority[(k + 7) % 8] & !majority[k];
        end
    end

    assign fine[0] = falling[1] | falling[3] | falling[5] | falling[7];
    assign fine[1] = falling[2] | falling[3] | falling[6] | falling[7];
    assign fine[2] = falling[4] | falling[5] | falling[6] | falling[7];

    // A code is good with exactly one falling edge, so one half has exactly one and a half has
    // none. Neighbouring falling edges cannot occur, so only three pairs are checked.
    for (genvar half = 0; half < 2; half++) begin : halves
        logic [3:0] edges;

        assign edges = falling[4 * half +: 4];
        assign no_edge[half] = (edges == 4'b0000);
        assign one_edge[half] = !no_edge[half] && !(edges[0] & edges[2]) && !(edges[1] & edges[3])
                              && !(edges[0] & edges[3]);
    end

    // counter a
    // count_a feeds only the stop capture, so its load stays light. cycle is the same count for
    // the rest of the logic. Both are reset, because an enable with RST_N held high leaves the
    // ring parked with no ck_a edge before the launch.

    always_ff @(posedge ck_a or posedge clear_a) begin
        if (clear_a) begin
            count_a <= `TDC_AFTER(INTERNAL_DELAY) 3'd0;
        end else begin
            count_a <= `TDC_AFTER(INTERNAL_DELAY) count_a + 3'd1;
        end
    end

    logic [2:0] next_cycle;
    logic       next_armed;

    assign next_cycle = cycle + 3'd1;
    assign next_armed = armed | (next_cycle == 3'd3);

    // decode
    // Counter B is read for f of 0 to 3 and counter A for f of 4 to 7, so each is read at least
    // half a ring cycle after its edge. With setup, A settles 1.05 ns after its clock at the
    // slow corner.
    // A conversion is decoded one to three A cycles after its own, so a coarse count above the
    // present count of A belongs to the previous frame. The previous frame's conversions are all
    // in by A = 2, where a code older than the previous frame loses VALID.

    logic       good;
    logic       accept;
    logic       same_frame;
    logic [2:0] coarse;
    logic       holdoff_done;
    logic       base_recent;
    logic       base_previous;
    logic       aged;

    assign good = (one_edge_held[0] | one_edge_held[1]) & half_without_edge;
    assign accept = converted & good;
    // select_b holds the inverse of fine_held[2] in a register of its own, which makes
    // same_frame an AND-OR gate instead of a mux select.
    assign same_frame = (fine_held[2] & same_frame_a) | (select_b & same_frame_b);
    assign coarse = fine_held[2] ? stop_a_held : stop_b_held;
    assign holdoff_done = holdoff_previous | (holdoff_current & same_frame);

    // code age: recent for the current or the previous frame, previous for the previous one
    assign base_recent = accept | recent;
    assign base_previous = accept ? !same_frame : previous;
    assign aged = base_recent & !base_previous;

    always_ff @(posedge ck_a or posedge clear_a) begin
        if (clear_a) begin
            cycle             <= `TDC_AFTER(INTERNAL_DELAY) 3'd0;
            armed             <= `TDC_AFTER(INTERNAL_DELAY) 1'b0;
            wrap              <= `TDC_AFTER(INTERNAL_DELAY) 1'b0;
            pfd_clr           <= `TDC_AFTER(OUTPUT_DELAY) 1'b1;
            stop_sync         <= `TDC_AFTER(INTERNAL_DELAY) 2'b00;
            converted         <= `TDC_AFTER(INTERNAL_DELAY) 1'b0;
            fine_held         <= `TDC_AFTER(INTERNAL_DELAY) 3'd0;
            select_b          <= `TDC_AFTER(INTERNAL_DELAY) 1'b0;
            one_edge_held     <= `TDC_AFTER(INTERNAL_DELAY) 2'b00;
            half_without_edge <= `TDC_AFTER(INTERNAL_DELAY) 1'b0;
            stop_a_held       <= `TDC_AFTER(INTERNAL_DELAY) 3'd0;
            stop_b_held       <= `TDC_AFTER(INTERNAL_DELAY) 3'd0;
            same_frame_a      <= `TDC_AFTER(INTERNAL_DELAY) 1'b0;
            same_frame_b      <= `TDC_AFTER(INTERNAL_DELAY) 1'b0;
            frames            <= `TDC_AFTER(INTERNAL_DELAY) 6'd0;
            frames_low_full   <= `TDC_AFTER(INTERNAL_DELAY) 1'b0;
            frames_last       <= `TDC_AFTER(INTERNAL_DELAY) 1'b0;
            holdoff_current   <= `TDC_AFTER(INTERNAL_DELAY) 1'b0;
            holdoff_previous  <= `TDC_AFTER(INTERNAL_DELAY) 1'b0;
            recent            <= `TDC_AFTER(INTERNAL_DELAY) 1'b0;
            previous          <= `TDC_AFTER(INTERNAL_DELAY) 1'b0;
            code              <= `TDC_AFTER(OUTPUT_DELAY) 6'd0;
            valid             <= `TDC_AFTER(OUTPUT_DELAY) 1'b0;
        end else begin
            cycle   <= `TDC_AFTER(INTERNAL_DELAY) next_cycle;
            armed   <= `TDC_AFTER(INTERNAL_DELAY) next_armed;
            wrap    <= `TDC_AFTER(INTERNAL_DELAY) (next_cycle == 3'd7);
            pfd_clr <= `TDC_AFTER(OUTPUT_DELAY) !next_armed || (next_cycle == 3'd2);

            // The capture and the arbiters are copied on every edge, partly decoded. The decode
            // reads the copy taken one edge after the synchroniser's first stage saw the stop,
            // when the capture has settled. same_frame_a and same_frame_b compare with the count
            // that A holds while that copy is decoded.
            stop_sync         <= `TDC_AFTER(INTERNAL_DELAY) {stop_sync[0], stop_toggle};
            converted         <= `TDC_AFTER(INTERNAL_DELAY) stop_sync[1] ^ stop_sync[0];
            fine_held         <= `TDC_AFTER(INTERNAL_DELAY) fine;
            select_b          <= `TDC_AFTER(INTERNAL_DELAY) !fine[2];
            one_edge_held     <= `TDC_AFTER(INTERNAL_DELAY) one_edge;
            half_without_edge <= `TDC_AFTER(INTERNAL_DELAY) |no_edge;
            stop_a_held       <= `TDC_AFTER(INTERNAL_DELAY) stop_a;
            stop_b_held       <= `TDC_AFTER(INTERNAL_DELAY) stop_b;
            same_frame_a      <= `TDC_AFTER(INTERNAL_DELAY) (stop_a <= next_cycle);
            same_frame_b      <= `TDC_AFTER(INTERNAL_DELAY) (stop_b <= next_cycle);

            // hold-off
            // frames moves only on wrap, so its flags are registered a cycle after each step and
            // the upper three bits step on the registered carry of the lower three.
            frames_low_full <= `TDC_AFTER(INTERNAL_DELAY) (frames[2:0] == 3'd7);
            frames_last     <= `TDC_AFTER(INTERNAL_DELAY) (frames == 6'(HOLDOFF_PERIODS - 1));
            if (wrap) begin
                if (!holdoff_current) begin
                    frames[2:0] <= `TDC_AFTER(INTERNAL_DELAY) frames[2:0] + 3'd1;
                    if (frames_low_full) begin
                        frames[5:3] <= `TDC_AFTER(INTERNAL_DELAY) frames[5:3] + 3'd1;
                    end
                end
                holdoff_current  <= `TDC_AFTER(INTERNAL_DELAY) holdoff_current | frames_last;
                holdoff_previous <= `TDC_AFTER(INTERNAL_DELAY) holdoff_current;
            end

            if (wrap) begin
                recent   <= `TDC_AFTER(INTERNAL_DELAY) aged;
                previous <= `TDC_AFTER(INTERNAL_DELAY) aged;
            end else begin
                recent   <= `TDC_AFTER(INTERNAL_DELAY) base_recent;
                previous <= `TDC_AFTER(INTERNAL_DELAY) base_previous;
            end

            if (converted) begin
                if (good) begin
                    code  <= `TDC_AFTER(OUTPUT_DELAY) {coarse, fine_held};
                    valid <= `TDC_AFTER(OUTPUT_DELAY) holdoff_done;
                end else begin
                    valid <= `TDC_AFTER(OUTPUT_DELAY) 1'b0;
                end
            end else if (cycle == 3'd2 && !recent) begin
                valid <= `TDC_AFTER(OUTPUT_DELAY) 1'b0;
            end
        end
    end

endmodule
