`timescale 1ns/1fs

module logic_tb;

    // the logic's delays, which the parameter file repeats
    parameter real OUTPUT_DELAY_PS = 0.0;
    parameter real INTERNAL_DELAY_PS = 0.0;

    `include "tdc_model_pins.svh"

    localparam real GRACE = 2.5;
    localparam real STOP_WIDTH = 2.0;
    localparam real FS = 1.0e6;

    // counter decodes are checked from the first whole frame
    localparam int FIRST_DECODED = 64;
    wire tc = model.tc;
    wire pfd_clr = model.pfd_clr;

    `include "logic_checks.svh"

    int late = 0;

    // Icarus 13 returns 1 from $isunknown on a concatenation, so the reduction stands in for it
    function automatic bit unknown(input logic [31:0] value);
        return (^value) === 1'bx;
    endfunction

    // Checks code and valid at time, and again after the grace if they are wrong then, to tell
    // a late code from a wrong one. The checks wait in a queue, because Icarus lets a process
    // forked from an automatic task read the arguments of the task's next call.
    string check_names[$];
    real   check_times[$];
    int    check_codes[$];
    bit    check_code_too[$];
    bit    check_valids[$];
    event  check_added;

    function automatic void queue_check(input string what, input real time_limit, input int want_code,
                                        input bit check_code, input bit want_valid);
        check_names.push_back(what);
        check_times.push_back(time_limit);
        check_codes.push_back(want_code);
        check_code_too.push_back(check_code);
        check_valids.push_back(want_valid);
        -> check_added;
    endfunction

    // a wait on the size of a queue never wakes in Icarus 13
    initial begin
        forever begin
            while (check_names.size() == 0) @(check_added);
            expect_output(check_names[0], check_times[0], check_codes[0], check_code_too[0], check_valids[0]);
            void'(check_names.pop_front());
            void'(check_times.pop_front());
            void'(check_codes.pop_front());
            void'(check_code_too.pop_front());
            void'(check_valids.pop_front());
        end
    end

    task automatic expect_output(input string what, input real time_limit, input int want_code, input bit check_code,
                                 input bit want_valid);
        wait_until(time_limit);
        if ((!check_code || code === 6'(want_code)) && valid === want_valid) begin
            passed++;
            return;
        end
        wait_until(time_limit + GRACE);
        if ((!check_code || code === 6'(want_code)) && valid === want_valid) begin
            late++;
            $display("LATE %s: right only after %0.1f ns", what, LATENCY_LIMIT);
        end else begin
            failed++;
            $display("FAIL %s at %0.3f ns: code %0d valid %b, expected code %0d valid %b", what, $realtime, code,
                     valid, want_code, want_valid);
        end
    endtask

    // reference, rising at every multiple of the period from the first

    initial begin
        #3.0;
        ref_pin = 1'b0;
        drive_reference(PERIOD, 1.0);
    end

    // launch

    function automatic real launch_reference();
        return model.launch_reference / FS;
    endfunction

    // crossing m after the launch, on the nominal grid
    function automatic real crossing_time(input int m);
        return launch_time + model.crossing0 / FS + m * LSB;
    endfunction

    int launch_count = 0;

    function automatic bit running(input int launch);
        return launch_count == launch && (en && rst_n) === 1'b1;
    endfunction

    task automatic wait_for_launch(output int launch);
        wait (launch_count > 0 && (en && rst_n) === 1'b1);
        launch = launch_count;
    endtask

    task automatic wait_for_next_launch(input int launch);
        wait (launch_count != launch);
    endtask

    // tc falls on the ck_b edge that the retime flip-flop samples it with
    initial begin
        int launch;
        real settled;

        forever begin
            wait_for_launch(launch);
            settled = (model.ck_b_delay + model.output_delay) / FS + 0.05;
            for (int frame = 1; running(launch); frame++) begin
                wait_until(crossing_time(64 * frame + 60) + settled);
                if (running(launch)) expect_equal("tc low after b = 7", 32'(tc), 0);
            end
            wait_for_next_launch(launch);
        end
    end

    // outputs: never unknown after the first reset, and code or valid move only after a stop,
    // after a period without one, or in reset

    always @(code or valid or model.tc or model.hold or model.pfd_clr) begin
        if (reset_seen && $realtime - reset_time > 2.0 && unknown({code, valid, model.tc, model.hold, model.pfd_clr})) begin
            expect_equal("unknown output", 32'({code, valid, model.tc, model.hold, model.pfd_clr}), 0);
        end
    end

    always @(code or valid) begin
        real now;
        real after;
        bit allowed;

        now = $realtime;
        after = 1.0e9;
        allowed = (en && rst_n) !== 1'b1 || now - reset_time <= 2.0;
        foreach (stop_times[i]) begin
            if (now >= stop_times[i] && now - stop_times[i] < after) after = now - stop_times[i];
        end
        foreach (drop_times[i]) begin
            if (!valid && now >= drop_times[i] && now - drop_times[i] < after) after = now - drop_times[i];
        end
        if (now >= last_stop && now - last_stop <= LATENCY_LIMIT + GRACE && now - last_stop > worst_latency) begin
            worst_latency = now - last_stop;
        end
        if (reset_seen && !allowed) begin
            if (after <= LATENCY_LIMIT) begin
                passed++;
            end else if (after <= LATENCY_LIMIT + GRACE) begin
                late++;
                $display("LATE code or valid moved %0.3f ns after the last stop or missing period", after);
            end else begin
                expect_equal($sformatf("code or valid moved %0.3f ns after the last stop", now - last_stop), 1, 0);
            end
        end
    end

    // stops

    // A stop at position LSB after the reference edge of frame, counted from the launch; the
    // position may pass 64 for a stop in a later frame. The check runs beside the next stops.
    task automatic stop_at(input int frame, input real position, input string name);
        real stop_time;
        int stop_frame;
        int stop_code;
        bit stop_valid;

        stop_frame = frame + $rtoi($floor(position / 64));
        stop_code = $rtoi($floor(position - 64 * $floor(position / 64)));
        stop_time = frame_start(frame) + position * LSB;
        if (stop_time - previous_stop < 32 * LSB - 0.001) begin
            $fatal(1, "testbench stops %0.3f ns apart", stop_time - previous_stop);
        end
        previous_stop = stop_time;
        stop_valid = stop_frame >= HOLDOFF_PERIODS;

        wait_until(stop_time);
        stop_pin = 1'b1;
        stop_times.push_back(stop_time);
        if (stop_times.size() > 4) void'(stop_times.pop_front());
        last_stop = stop_time;
        stops++;
        expected_valid = stop_valid;
        queue_check($sformatf("%s, frame %0d, stop at %0.2f", name, stop_frame, position - 64 * (stop_frame - frame)),
                    stop_time + LATENCY_LIMIT, stop_code, 1'b1, stop_valid);
        #(STOP_WIDTH);
        stop_pin = 1'b0;
    endtask

    // a period without a stop: valid holds through it and drops within the next
    task automatic no_stop(input int frame, input string name, input real next_position);
        if (frame >= HOLDOFF_PERIODS) begin
            drop_times.push_back(frame_start(frame + 1));
            if (drop_times.size() > 4) void'(drop_times.pop_front());
            wait_until(frame_start(frame + 1) - 0.1);
            expect_equal($sformatf("%s: valid through frame %0d", name, frame), 32'(valid), 32'(expected_valid));
            if (next_position * LSB >= LATENCY_LIMIT) begin
                queue_check($sformatf("%s: valid after frame %0d", name, frame), frame_start(frame + 1) + LATENCY_LIMIT,
                            0, 1'b0, 1'b0);
            end
        end
        expected_valid = 1'b0;
    endtask

    // one stop or none a frame
    task automatic run_frames(inout int frame, input string name);
        for (int i = 0; i < positions.size(); i++) begin
            if (positions[i] == NONE) begin
                no_stop(frame, name, i + 1 < positions.size() ? positions[i + 1] : 0.0);
            end else begin
                stop_at(frame, positions[i], name);
            end
            frame++;
        end
    endtask

    // stops in LSB from the start of frame, 10 ns apart or more, then on to the frame after the last
    task automatic run_train(inout int frame, input string name);
        foreach (positions[i]) stop_at(frame, positions[i], name);
        frame += $rtoi($floor(positions[positions.size() - 1] / 64)) + 1;
    endtask

    // The model decides on the launch only at crossing 4, after the first stop of the frame, so
    // the frames are counted from the expected edge and the launch is checked when it comes.
    string launch_name;

    task automatic expect_launch(input real expected, input string name);
        launch_time = expected;
        launch_name = name;
        wait_until(expected + 0.1);
        expect_equal({name, ": code after the launch"}, 32'(code), 0);
        expect_equal({name, ": valid after the launch"}, 32'(valid), 0);
    endtask

    always @(model.launches) begin
        launch_count++;
        expect_equal({launch_name, ": launching edge"},
                     32'(launch_reference() - launch_time < 0.001 && launch_reference() - launch_time > -0.001), 1);
    end

    // EN low for three periods, then high at offset into a period with RST_N held high
    task automatic cycle_enable(input real offset, input string name);
        real rise;
        real expected_launch;

        disable_for_three_periods(offset, rise);
        en = 1'b1;
        expected_launch = rise - offset + (offset < PERIOD / 2 ? PERIOD : 2 * PERIOD);

        // a stop while the ring is parked changes nothing
        fork
            begin
                #(2.0);
                stop_pin = 1'b1;
                #(STOP_WIDTH);
                stop_pin = 1'b0;
            end
        join_none

        expect_launch(expected_launch, name);
        frames_after_enable({name, ", "}, name);
    endtask

    // sequence

    initial begin
        int frame;

        wait (model.loaded);
        if (model.period != PERIOD * FS || model.step != 0.0) $fatal(1, "testbench: needs a 20 ns period and no step");
        for (int j = 0; j < 8; j++) begin
            if (model.stage[j] != model.stage[0] || model.sample[j] != model.crossing0) begin
                $fatal(1, "testbench: needs equal stages and every arbiter sampling at crossing0_ps");
            end
        end

        // reset with the other inputs unknown
        #2.0;
        rst_n = 1'b0;
        #1.5;
        expect_equal("outputs known with RST_N low and the rest unknown", 32'(unknown({code, valid, model.tc, model.hold, model.pfd_clr})), 0);
        en = 1'b0;
        stop_pin = 1'b0;
        #40.0;
        expect_equal("reset state", 32'({model.tc, model.hold, model.pfd_clr, valid, code}),
                     32'({1'b0, 1'b1, 1'b1, 1'b0, 6'd0}));

        // EN and RST_N rise together while REF is high
        wait_until(3 * PERIOD + 4.0);
        en = 1'b1;
        rst_n = 1'b1;
        expect_launch(4 * PERIOD, "first");
        frame = 0;
        holdoff_frames(frame, "first, ");
        code_sweeps(frame);

        // named codes
        foreach (named_codes[i]) begin
            positions = '{named_codes[i] + EDGE_OFFSET, named_codes[i] + 0.5, named_codes[i] + 1.0 - EDGE_OFFSET};
            run_frames(frame, $sformatf("code %0d", named_codes[i]));
        end
        positions = '{40.5};
        run_frames(frame, "filler");

        // stops exactly 10 ns apart, within a frame and across the frame boundary
        positions = '{8.5, 40.5, 72.95, 104.95, 151.05, 183.05, 223.5, 255.5};
        run_train(frame, "10 ns apart in a frame");
        positions = '{48.5, 80.5, 120.05, 152.05, 184.95, 216.95, 255.95, 287.95};
        run_train(frame, "10 ns apart across the boundary");
        positions = '{63.5, 95.5, 127.95, 159.95};
        run_train(frame, "code 63, then 10 ns later");

        // periods without a stop
        missing_stops(frame);

        // EN cycled with RST_N held high
        cycle_enable(14.0, "enable with REF low");
        cycle_enable(4.0, "enable with REF high");

        wait_until(last_stop + LATENCY_LIMIT + 2 * GRACE);
        expect_equal("re-injections missed", model.missed_injections, 0);
        expect_equal("launches before the reference edge", model.early_launches, 0);
        $display("stops = %0d", stops);
        $display("latency_ns = %0.3f", worst_latency);
        $display("late_launches = %0d", model.late_launches);
        $display("%0d passed, %0d failed, %0d late", passed, failed, late);
        $finish;
    end

endmodule
