`timescale 1ps/1fs

module tdc_logic_tb;

    // ck_a and ck_b lag (or lead) the ideal ring phases by this many quarter steps
    parameter int SKEW_QUARTERS = 0;

    localparam real LSB = 312.5;
    localparam real FRAME = 64 * LSB;
    localparam real LAUNCH = 5000.0;
    localparam real SKEW = SKEW_QUARTERS * LSB / 4;
    localparam real STOP_WIDTH = 150.0;
    localparam int HOLDOFF_PERIODS = 48;

    localparam int NORMAL = 0;
    localparam int LOW_BUBBLE = 1;
    localparam int HIGH_BUBBLE = 2;
    localparam int GARBLED = 3;
    localparam int NO_STOP = 4;

    logic       en;
    logic       rst_n;
    logic       ck_a;
    logic       ck_b;
    logic       stop_ck;
    logic       ref_ck;
    logic [7:0] arb;
    logic [7:0] phase;

    logic       tc;
    logic       hold;
    logic       pfd_clr;
    logic [5:0] code;
    logic       valid;
    logic [9:0] dout;

    int passed = 0;
    int failed = 0;

    int stop_codes[$];
    int stop_kinds[$];
    int last_frame;

    tdc_logic dut (
        .rst     (!(en && rst_n)),
        .ck_a    (ck_a),
        .ck_b    (ck_b),
        .stop_ck (stop_ck),
        .ref_ck  (ref_ck),
        .arb     (arb),
        .tc      (tc),
        .hold    (hold),
        .pfd_clr (pfd_clr),
        .code    (code),
        .valid   (valid)
    );

    tdc_cosim wrapper (
        .din  ({en, rst_n, ck_a, ck_b, stop_ck, ref_ck, arb}),
        .dout (dout)
    );

    task automatic wait_until(input real t);
        if (t > $realtime) begin
            #(t - $realtime);
        end
    endtask

    task automatic expect_equal(input string what, input logic [31:0] got, input logic [31:0] want);
        if (got === want) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0.1f ps: got %0d, expected %0d", what, $realtime, got, want);
        end
    endtask

    task automatic expect_wrapper;
        expect_equal("wrapper output", 32'(dout), 32'({tc, hold, pfd_clr, valid, code}));
    endtask

    function automatic real frame_start(input int frame);
        return LAUNCH + frame * FRAME;
    endfunction

    // ck_a edge number edge_count after time t (edge_count = 1 is the first one strictly later)
    function automatic real ck_a_edge_after(input real t, input int edge_count);
        int first;

        first = $floor(((t - LAUNCH) / LSB - SKEW_QUARTERS / 4.0) / 8) + 1;
        if (first < 1) first = 1;
        return LAUNCH + (8 * (first + edge_count - 1)) * LSB + SKEW;
    endfunction

    function automatic real stop_time(input int frame, input int stop_code);
        return frame_start(frame) + (stop_code + 0.5) * LSB;
    endfunction

    function automatic real conversion_time(input int frame, input int stop_code);
        return ck_a_edge_after(stop_time(frame, stop_code), 2);
    endfunction

    // the stops, one per frame

    initial begin
        int corner_codes[8];

        for (int n = 0; n < 2 * 64; n++) begin
            stop_codes.push_back((27 * n) % 64);
            stop_kinds.push_back(NORMAL);
        end
        corner_codes = '{0, 1, 6, 7, 8, 56, 62, 63};
        foreach (corner_codes[i]) begin
            stop_codes.push_back(corner_codes[i]);
            stop_kinds.push_back(NORMAL);
        end

        // bubbles, missed stops before a slow and two fast conversions, garbled code
        stop_codes.push_back(43); stop_kinds.push_back(LOW_BUBBLE);
        stop_codes.push_back(43); stop_kinds.push_back(HIGH_BUBBLE);
        stop_codes.push_back(-1); stop_kinds.push_back(NO_STOP);
        stop_codes.push_back(40); stop_kinds.push_back(NORMAL);
        stop_codes.push_back(20); stop_kinds.push_back(GARBLED);
        stop_codes.push_back(21); stop_kinds.push_back(NORMAL);
        stop_codes.push_back(-1); stop_kinds.push_back(NO_STOP);
        stop_codes.push_back(2);  stop_kinds.push_back(NORMAL);
        stop_codes.push_back(-1); stop_kinds.push_back(NO_STOP);
        stop_codes.push_back(10); stop_kinds.push_back(NORMAL);
        stop_codes.push_back(5);  stop_kinds.push_back(NORMAL);
        last_frame = stop_codes.size() + 1;
    end

    // ideal ring, reference and the skewed counter clocks

    initial begin
        int crossing;

        #10;
        en = 1'b0;
        rst_n = 1'b0;
        phase = 8'h00;
        ck_a = 1'b0;
        ck_b = 1'b0;
        ref_ck = 1'b0;
        stop_ck = 1'b0;
        arb = 8'h00;

        // reset state, and no clock moves it
        #1000;
        expect_equal("tdc_logic outputs known in reset", 32'(^{tc, hold, pfd_clr, valid, code} === 1'bx), 0);
        expect_equal("wrapper outputs known in reset", 32'(^dout === 1'bx), 0);
        expect_equal("reset state", 32'({tc, hold, pfd_clr, valid, code}), 32'({1'b0, 1'b1, 1'b1, 1'b0, 6'd0}));
        ck_a = 1'b1; ck_b = 1'b1; ref_ck = 1'b1; stop_ck = 1'b1; arb = 8'h0f;
        #200;
        ck_a = 1'b0; ck_b = 1'b0; ref_ck = 1'b0; stop_ck = 1'b0; arb = 8'h00;
        #200;
        expect_equal("reset state after clocks", 32'({tc, hold, pfd_clr, valid, code}), 32'({1'b0, 1'b1, 1'b1, 1'b0, 6'd0}));
        expect_wrapper();

        rst_n = 1'b1;
        #500;
        en = 1'b1;
        #500;
        expect_equal("hold before launch", 32'(hold), 1);

        wait_until(LAUNCH - LSB);
        for (int quarter = -4; quarter <= 4 * 64 * last_frame; quarter++) begin
            if (quarter % 4 == 0) begin
                crossing = quarter / 4;
                if (crossing % 64 == 0) ref_ck = 1'b1;
                if (crossing % 64 == 32) ref_ck = 1'b0;
                if (crossing > 0) begin
                    for (int p = 0; p < 8; p++) begin
                        if ((crossing - p - 1) % 8 == 0) phase[p] = 1'b1;
                        if ((crossing - p - 5) % 8 == 0) phase[p] = 1'b0;
                    end
                end
            end
            if ((quarter - SKEW_QUARTERS) % 4 == 0) begin
                crossing = (quarter - SKEW_QUARTERS) / 4;
                if (crossing > 0) begin
                    if (crossing % 8 == 0) begin ck_a = 1'b1; ck_b = 1'b0; end
                    if (crossing % 8 == 4) begin ck_a = 1'b0; ck_b = 1'b1; end
                end
            end
            #(LSB / 4);
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) begin
            $fatal(1, "logic testbench failed");
        end
        $finish;
    end

    // launch flag

    initial begin
        wait_until(LAUNCH + 0.125 * LSB);
        expect_equal("hold after launch", 32'(hold), 0);
    end

    // ring counter decodes, once per ck_a edge

    initial begin
        int edges;

        edges = 0;
        forever begin
            @(posedge ck_a);
            if (en && rst_n) begin
                edges++;
                #(0.125 * LSB);
                expect_equal("tc", 32'(tc), 32'(edges % 8 == 7));
                expect_equal("pfd_clr", 32'(pfd_clr), 32'(edges < 3 || edges % 8 == 2));
                expect_wrapper();
            end
        end
    end

    // stops and conversion checks

    task automatic check_conversion(input int frame, input int stop_code, input int want_code,
                                    input int old_code, input bit want_valid);
        real converted;

        converted = conversion_time(frame, stop_code);
        wait_until(converted - 0.125 * LSB);
        expect_equal($sformatf("code before conversion, frame %0d", frame), 32'(code), 32'(old_code));
        wait_until(converted + 0.125 * LSB);
        expect_equal($sformatf("code, frame %0d, stop %0d", frame, stop_code), 32'(code), 32'(want_code));
        expect_equal($sformatf("valid, frame %0d, stop %0d", frame, stop_code), 32'(valid), 32'(want_valid));
        expect_wrapper();
    endtask

    task automatic check_missed(input int frame, input bit want_drop);
        real flagged;

        flagged = ck_a_edge_after(frame_start(frame + 1), 3);
        wait_until(flagged - 0.125 * LSB);
        expect_equal($sformatf("valid before missed stop, frame %0d", frame), 32'(valid), 1);
        wait_until(flagged + 0.125 * LSB);
        expect_equal($sformatf("valid after missed stop, frame %0d", frame), 32'(valid), 32'(!want_drop));
    endtask

    initial begin
        int expected_code;
        int kind;
        int stop_code;
        int old_code;
        bit want_drop;
        real converted;
        real holdoff_end;

        #1;
        expected_code = 0;
        holdoff_end = ck_a_edge_after(frame_start(HOLDOFF_PERIODS - 1), 2);
        for (int frame = 0; frame < stop_codes.size(); frame++) begin
            kind = stop_kinds[frame];
            stop_code = stop_codes[frame];
            old_code = expected_code;
            converted = conversion_time(frame, stop_code);

            // a conversion up to the flagging edge belongs to the new period and keeps valid
            if (kind == NO_STOP) begin
                want_drop = conversion_time(frame + 1, stop_codes[frame + 1])
                            > ck_a_edge_after(frame_start(frame + 1), 3);
                fork
                    check_missed(frame, want_drop);
                join_none
                wait_until(frame_start(frame + 1));
                continue;
            end

            wait_until(stop_time(frame, stop_code));
            arb = phase;
            if (kind == LOW_BUBBLE) arb[0] = 1'b0;
            if (kind == HIGH_BUBBLE) arb[5] = 1'b1;
            if (kind == GARBLED) arb = 8'b0011_0011;
            stop_ck = 1'b1;

            if (kind != GARBLED) expected_code = stop_code;
            fork
                check_conversion(frame, stop_code, expected_code, old_code,
                                 kind != GARBLED && converted > holdoff_end);
            join_none

            #(STOP_WIDTH);
            stop_ck = 1'b0;
        end
    end

endmodule
