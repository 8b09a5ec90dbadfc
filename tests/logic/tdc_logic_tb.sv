`timescale 1ns/1fs

module tdc_logic_tb;

    // delay case, set by tests/run_logic.tcl
    parameter int CORNER = 0;
    parameter real TREE_A = 0.0;
    parameter real TREE_B = 0.0;
    parameter real TREE_STOP = 0.0;
    parameter real TREE_REF = 0.0;

    localparam int IDEAL = 0;
    localparam int SLOW = 1;
    localparam int FAST = 2;

    // sky130_fd_sc_hd Liberty tables (ss_100C_1v60 and ff_n40C_1v95), read at 0.1 ns clock
    // and data slew and 5 fF on Q, the worse of dfxtp_1 and dfrtp_1 in each case
    localparam real CLOCK_TO_Q_SLOW = 0.7711;  // dfrtp_1 CLK to Q falling
    localparam real SETUP_SLOW = 0.2811;       // dfrtp_1 D falling
    localparam real CLOCK_TO_Q_FAST = 0.2094;  // dfxtp_1 CLK to Q falling
    localparam real HOLD_FAST = -0.0205;       // dfxtp_1 D rising

    // Slow runs move every sampled register as late as setup allows, fast runs as early as
    // hold allows, which are the two sides that bound the coarse split.
    localparam real OUTPUT_DELAY = CORNER == SLOW ? CLOCK_TO_Q_SLOW
                                 : CORNER == FAST ? CLOCK_TO_Q_FAST : 0.0;
    localparam real INTERNAL_DELAY = CORNER == SLOW ? CLOCK_TO_Q_SLOW + SETUP_SLOW
                                   : CORNER == FAST ? CLOCK_TO_Q_FAST - HOLD_FAST : 0.0;

    // Assumed analog timing: the edge receiver's delay from EN, the arbiters' decision after the
    // stop clock, and the width of the stop clock pulse.
    localparam real EDGE_RX_DELAY = 0.3;
    localparam real ARB_DELAY = 0.5;
    localparam real STOP_WIDTH = 0.5;

    localparam int NORMAL = 0;
    localparam int LOW_BUBBLE = 1;
    localparam int HIGH_BUBBLE = 2;
    localparam int GARBLED = 3;
    localparam int NO_STOP = 4;

    // pins and the clocks after their trees

    logic       en;
    logic       rst_n;
    logic       en_late;
    logic       ref_pin;
    logic       ref_x;
    logic       ck_a_pin;
    logic       ck_b_pin;
    logic       stop_pin;
    logic       ref_ck;
    logic       ck_a;
    logic       ck_b;
    logic       stop_ck;
    logic [7:0] arb;
    logic [9:0] dout;

    logic       tc;
    logic       hold;
    logic       pfd_clr;
    logic       valid;
    logic [5:0] code;

    always @(en) en_late <= #(EDGE_RX_DELAY) en;
    always @(ref_pin or en_late) ref_x = ref_pin & en_late;
    always @(ref_x) ref_ck <= #(TREE_REF) ref_x;
    always @(ck_a_pin) ck_a <= #(TREE_A) ck_a_pin;
    always @(ck_b_pin) ck_b <= #(TREE_B) ck_b_pin;
    always @(stop_pin) stop_ck <= #(TREE_STOP) stop_pin;

    tdc_cosim #(
        .OUTPUT_DELAY   (OUTPUT_DELAY),
        .INTERNAL_DELAY (INTERNAL_DELAY)
    ) dut (
        .din  ({en, rst_n, ck_a, ck_b, stop_ck, ref_ck, arb}),
        .dout (dout)
    );

    assign {tc, hold, pfd_clr, valid, code} = dout;

    // counter decodes are checked from the launch
    localparam int FIRST_DECODED = 0;

    `include "logic_checks.svh"

    task automatic wait_until(input real t);
        if (t > $realtime) begin
            #(t - $realtime);
        end
    endtask

    // ring model
    // Crossing m is at m LSB on an absolute grid and REF rises every 64 crossings. The ring is
    // clamped while EN is low, follows REF while parked (phase 3 four stages behind it) and
    // runs from the launching edge, which the logic must pick by the same rule.

    logic       launched = 1'b0;
    int         launch_crossing;
    int         launch_count = 0;
    logic [3:0] ref_history;

    function automatic logic phase_at(input int crossing, input int p);
        int position;

        position = crossing - launch_crossing - p - 1;
        return ((position % 8) + 8) % 8 < 4;
    endfunction

    function automatic logic [7:0] phases_at(input int crossing);
        logic [7:0] phases;

        for (int p = 0; p < 8; p++) begin
            phases[p] = phase_at(crossing, p);
        end
        return phases;
    endfunction

    function automatic real crossing_time(input int m);
        return launch_time + m * LSB;
    endfunction

    function automatic bit running(input int launch);
        return launched && launch_count == launch && (en && rst_n) === 1'b1;
    endfunction

    task automatic wait_for_launch(output int launch);
        wait (launched);
        launch = launch_count;
    endtask

    task automatic wait_for_next_launch(input int launch);
        wait (!launched);
    endtask

    // tc falls on the same edge of ck_b that retimes it, after the tree and clock-to-q

    initial begin
        int launch;
        int frame;
        real edge_time;
        real launched_at;

        launched_at = TREE_B + OUTPUT_DELAY;
        forever begin
            wait_for_launch(launch);
            frame = 0;
            while (running(launch)) begin
                edge_time = crossing_time(64 * frame + 60);
                if (launched_at > 0.02) begin
                    wait_until(edge_time + launched_at - 0.01);
                    if (running(launch)) expect_equal("tc held past the retime edge", 32'(tc), 1);
                end
                wait_until(edge_time + launched_at + 0.02);
                if (running(launch)) expect_equal("tc low after b = 7", 32'(tc), 0);
                frame++;
            end
            wait_for_next_launch(launch);
        end
    end

    task automatic run_ring;
        logic ref_before;
        logic fall_seen;
        int crossing;

        ref_before = 1'b0;
        fall_seen = 1'b0;
        ref_history = 4'b0000;
        crossing = $rtoi($ceil($realtime / LSB));
        wait_until(crossing * LSB);
        forever begin
            ref_pin = (crossing % 64) < 32;
            #0;

            // launch rule: a rising reference edge after a falling one, both after reset
            if (!(en && rst_n)) begin
                launched = 1'b0;
                fall_seen = 1'b0;
            end else if (!launched) begin
                if (ref_before && !ref_x) begin
                    fall_seen = 1'b1;
                end else if (!ref_before && ref_x && fall_seen) begin
                    launched = 1'b1;
                    launch_crossing = crossing;
                    launch_time = $realtime;
                    launch_count++;
                end
            end
            ref_before = ref_x;

            if (!en) begin
                ck_a_pin = 1'b0;
                ck_b_pin = 1'b0;
            end else if (launched) begin
                ck_a_pin = phase_at(crossing, 7);
                ck_b_pin = phase_at(crossing, 3);
            end else begin
                ck_b_pin = ref_history[3];
                ck_a_pin = !ref_history[3];
            end
            ref_history = {ref_history[2:0], ref_x};

            crossing++;
            wait_until(crossing * LSB);
        end
    endtask

    // hold falls only from the launching edge

    always @(negedge hold) begin
        if ((en && rst_n) === 1'b1) begin
            if (launched) begin
                real late;

                late = $realtime - launch_time - TREE_REF - OUTPUT_DELAY;
                expect_equal("hold falls from the launching edge", 32'(late > -0.02 && late < 0.02), 1);
            end else begin
                expect_equal("hold falls without a launch", 0, 1);
            end
        end
    end

    // outputs: never unknown after the first reset, and code or valid move only after a stop,
    // after a period without one, or in reset

    always @(dout) begin
        if (reset_seen && $isunknown(dout)) begin
            expect_equal("unknown output", 32'(dout), 0);
        end
    end

    always @(code or valid) begin
        real now;
        bit allowed;

        now = $realtime;
        allowed = (en && rst_n) !== 1'b1 || now - reset_time <= 2.0;
        foreach (stop_times[i]) begin
            if (now >= stop_times[i] && now - stop_times[i] <= LATENCY_LIMIT) allowed = 1'b1;
        end
        foreach (drop_times[i]) begin
            if (!valid && now >= drop_times[i] && now - drop_times[i] <= LATENCY_LIMIT) allowed = 1'b1;
        end
        if (now >= last_stop && now - last_stop <= LATENCY_LIMIT && now - last_stop > worst_latency) begin
            worst_latency = now - last_stop;
        end
        if (reset_seen && !allowed) begin
            expect_equal($sformatf("code or valid moved %0.3f ns after the last stop", now - last_stop), 1, 0);
        end
    end

    // stops

    int expected_code = 0;

    // One frame, with a stop at position (in LSB from the frame's reference edge) or none. The
    // checks wait in line, which the 10 ns spacing of the stops allows.
    task automatic frame_stop(input int frame, input real position, input int kind, input string name,
                              input real next_position);
        real stop_time;
        int stop_code;
        logic [7:0] pattern;

        if (kind == NO_STOP) begin
            if (frame >= HOLDOFF_PERIODS) begin
                drop_times.push_back(frame_start(frame + 1));
                wait_until(frame_start(frame + 1) - 0.1);
                expect_equal($sformatf("%s: valid through frame %0d", name, frame), 32'(valid), 32'(expected_valid));
                if (next_position * LSB >= LATENCY_LIMIT) begin
                    wait_until(frame_start(frame + 1) + LATENCY_LIMIT);
                    expect_equal($sformatf("%s: valid after frame %0d", name, frame), 32'(valid), 0);
                end
            end
            expected_valid = 1'b0;
            return;
        end

        stop_time = frame_start(frame) + position * LSB;
        stop_code = $rtoi($floor(position));
        if (stop_time - previous_stop < 32 * LSB - 0.001) begin
            $fatal(1, "testbench stops %0.3f ns apart", stop_time - previous_stop);
        end
        previous_stop = stop_time;

        wait_until(stop_time);
        pattern = phases_at(launch_crossing + frame * 64 + stop_code);
        if (kind == LOW_BUBBLE) pattern[(stop_code + 5) % 8] = 1'b0;
        if (kind == HIGH_BUBBLE) pattern[(stop_code + 2) % 8] = 1'b1;
        if (kind == GARBLED) pattern = 8'b0011_0011;
        arb <= #(ARB_DELAY) pattern;
        stop_pin = 1'b1;
        stop_times.push_back(stop_time);
        last_stop = stop_time;
        stops++;

        if (kind != GARBLED) begin
            expected_code = stop_code;
            expected_valid = frame >= HOLDOFF_PERIODS;
        end else begin
            expected_valid = 1'b0;
        end

        #(STOP_WIDTH);
        stop_pin = 1'b0;
        if (stop_times.size() > 4) void'(stop_times.pop_front());
        if (drop_times.size() > 4) void'(drop_times.pop_front());

        wait_until(stop_time + LATENCY_LIMIT);
        expect_equal($sformatf("%s, frame %0d, stop at %0.2f: code", name, frame, position), 32'(code),
                     32'(expected_code));
        expect_equal($sformatf("%s, frame %0d, stop at %0.2f: valid", name, frame, position), 32'(valid),
                     32'(expected_valid));
    endtask

    // the frames of positions, all with the same name
    task automatic run_frames(inout int frame, input string name);
        for (int i = 0; i < positions.size(); i++) begin
            frame_stop(frame, positions[i], positions[i] == NONE ? NO_STOP : NORMAL,
                       name, i + 1 < positions.size() ? positions[i + 1] : 0.0);
            frame++;
        end
    endtask

    // EN low for three periods, then high at offset into a period with RST_N held high
    task automatic cycle_enable(input real offset, input string name);
        real rise;
        real expected_launch;
        int launches;

        disable_for_three_periods(offset, rise);
        launches = launch_count;
        en = 1'b1;
        expected_launch = (offset + EDGE_RX_DELAY < PERIOD / 2 ? rise - offset + PERIOD : rise - offset + 2 * PERIOD);

        // a stop while the ring is parked changes nothing
        #(2.0);
        arb <= #(ARB_DELAY) 8'h3c;
        stop_pin = 1'b1;
        #(STOP_WIDTH);
        stop_pin = 1'b0;

        wait (launch_count == launches + 1);
        expect_equal({name, ": launching edge"}, 32'($realtime - expected_launch < 0.001 && $realtime - expected_launch > -0.001), 1);
        #(LSB);
        expect_equal({name, ": code after the launch"}, 32'(code), 0);
        expect_equal({name, ": valid after the launch"}, 32'(valid), 0);
        expected_code = 0;
        frames_after_enable("", name);
    endtask

    // sequence

    initial begin
        int frame;

        // inputs unknown until driven
        #2.0;
        rst_n = 1'b0;
        #1.0;
        expect_equal("outputs known with RST_N low and the rest unknown", 32'($isunknown(dout)), 0);
        en = 1'b0;
        stop_pin = 1'b0;
        arb = 8'h00;
        #2.0;
        fork
            run_ring();
        join_none
        #40.0;
        expect_equal("reset state", 32'(dout), 32'({1'b0, 1'b1, 1'b1, 1'b0, 6'd0}));

        // EN and RST_N rise together while REF is high
        wait_until(3 * PERIOD + 4.0);
        en = 1'b1;
        rst_n = 1'b1;
        wait (launched);
        expect_equal("first launching edge", 32'($realtime - 4 * PERIOD < 0.001 && $realtime - 4 * PERIOD > -0.001), 1);
        frame = 0;
        holdoff_frames(frame, "");
        code_sweeps(frame);

        // named codes, with a filler between rounds to keep the stops 10 ns apart
        foreach (named_codes[i]) begin
            positions = '{named_codes[i] + EDGE_OFFSET};
            run_frames(frame, $sformatf("code %0d low edge", named_codes[i]));
        end
        positions = '{31.5};
        run_frames(frame, "filler");
        foreach (named_codes[i]) begin
            positions = '{named_codes[i] + 0.5};
            run_frames(frame, $sformatf("code %0d centre", named_codes[i]));
        end
        positions = '{32.5};
        run_frames(frame, "filler");
        foreach (named_codes[i]) begin
            positions = '{named_codes[i] + 1.0 - EDGE_OFFSET};
            run_frames(frame, $sformatf("code %0d high edge", named_codes[i]));
        end

        // stops exactly 10 ns apart across the frame boundary
        positions = '{48.5, 16.5, 56.05, 24.05, 40.95, 8.95, 32.5, 0.5};
        run_frames(frame, "10 ns across the boundary");
        positions = '{63.5, 31.5, 63.95, 31.95};
        run_frames(frame, "code 63, then 10 ns later");

        // bubbles and a garbled pattern
        frame_stop(frame++, 43.5, LOW_BUBBLE, "low bubble", 0.0);
        frame_stop(frame++, 43.5, HIGH_BUBBLE, "high bubble", 0.0);
        frame_stop(frame++, 20.5, GARBLED, "garbled", 0.0);
        positions = '{21.5};
        run_frames(frame, "after garbled");

        // periods without a stop
        missing_stops(frame);

        // EN cycled with RST_N held high
        cycle_enable(14.0, "enable with REF low");
        cycle_enable(4.0, "enable with REF high");

        wait_until(last_stop + 2 * LATENCY_LIMIT);
        $display("stops = %0d", stops);
        $display("latency_ns = %0.3f", worst_latency);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
