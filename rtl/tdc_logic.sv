`timescale 1ns/10ps

module tdc_logic (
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

    logic [2:0] count_a;
    logic [2:0] count_b;
    logic       armed;

    logic [2:0] stop_a;
    logic [2:0] stop_b;
    logic       stop_toggle;

    logic [6:0] ref_count;
    logic       holdoff_done;
    logic       stop_seen;
    logic       missed_toggle;

    logic [1:0] stop_sync;
    logic [2:0] missed_sync;
    logic [1:0] holdoff_sync;
    logic       converted;

    // bubble filter and decode

    logic [7:0] majority;
    logic [2:0] fine;
    logic [2:0] coarse;
    logic       good;

    always_comb begin
        int transitions;

        for (int k = 0; k < 8; k++) begin
            majority[k] = (arb[(k + 7) % 8] & arb[k]) | (arb[k] & arb[(k + 1) % 8])
                        | (arb[(k + 7) % 8] & arb[(k + 1) % 8]);
        end

        transitions = 0;
        fine = 3'd0;
        for (int k = 0; k < 8; k++) begin
            if (majority[(k + 7) % 8] && !majority[k]) begin
                transitions = transitions + 1;
                fine = 3'(k);
            end
        end
        good = (transitions == 1);

        case (fine)
            3'd0, 3'd1: coarse = stop_b;
            3'd6, 3'd7: coarse = stop_b - 3'd1;
            default:    coarse = stop_a;
        endcase
    end

    // The counters stay cleared until the launching reference edge, because the parked ring
    // follows the reference level and can clock them after reset is released.
    logic park;
    assign park = rst | hold;

    // ring counter a, terminal count and pfd clear

    always_ff @(posedge ck_a or posedge park) begin
        logic [2:0] next_a;
        logic       next_armed;

        if (park) begin
            count_a      <= 3'd0;
            tc           <= 1'b0;
            armed        <= 1'b0;
            pfd_clr      <= 1'b1;
            stop_sync    <= 2'b00;
            missed_sync  <= 3'b000;
            holdoff_sync <= 2'b00;
            converted    <= 1'b0;
            code         <= 6'd0;
            valid        <= 1'b0;
        end else begin
            next_a     = count_a + 3'd1;
            next_armed = armed | (next_a == 3'd3);
            count_a   <= next_a;
            tc        <= (next_a == 3'd7);
            armed     <= next_armed;
            pfd_clr   <= !next_armed || (next_a == 3'd2);

            stop_sync    <= {stop_sync[0], stop_toggle};
            missed_sync  <= {missed_sync[1:0], missed_toggle};
            holdoff_sync <= {holdoff_sync[0], holdoff_done};

            // A missed stop is flagged three edges after its reference edge. A conversion on that
            // edge or the one before can only come from the new period, so it keeps valid.
            converted <= (stop_sync[1] != stop_sync[0]);
            if (stop_sync[1] != stop_sync[0]) begin
                if (good) begin
                    code  <= {coarse, fine};
                    valid <= holdoff_sync[1];
                end else begin
                    valid <= 1'b0;
                end
            end else if (missed_sync[2] != missed_sync[1] && !converted) begin
                valid <= 1'b0;
            end
        end
    end

    // ring counter b

    always_ff @(posedge ck_b or posedge park) begin
        if (park) begin
            count_b <= 3'd0;
        end else begin
            count_b <= count_b + 3'd1;
        end
    end

    // stop capture

    always_ff @(posedge stop_ck or posedge rst) begin
        if (rst) begin
            stop_a      <= 3'd0;
            stop_b      <= 3'd0;
            stop_toggle <= 1'b0;
        end else begin
            stop_a      <= count_a;
            stop_b      <= count_b;
            stop_toggle <= !stop_toggle;
        end
    end

    // launch, holdoff and missing stop

    always_ff @(posedge ref_ck or posedge rst) begin
        if (rst) begin
            hold          <= 1'b1;
            ref_count     <= 7'd0;
            holdoff_done  <= 1'b0;
            stop_seen     <= 1'b0;
            missed_toggle <= 1'b0;
        end else begin
            hold <= 1'b0;
            if (!holdoff_done) begin
                ref_count <= ref_count + 7'd1;
            end
            if (ref_count == 7'(HOLDOFF_PERIODS - 1)) begin
                holdoff_done <= 1'b1;
            end
            stop_seen <= stop_toggle;
            if (stop_toggle == stop_seen) begin
                missed_toggle <= !missed_toggle;
            end
        end
    end

endmodule
