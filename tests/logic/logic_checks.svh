// Checks and frame sequences that the logic's unit testbench and the model's logic bench
// share. The including module declares the pins (tc and pfd_clr among them), FIRST_DECODED,
// wait_until, crossing_time, running, wait_for_launch, wait_for_next_launch and run_frames.

localparam real LSB = 0.3125;
localparam real PERIOD = 64 * LSB;
localparam real LATENCY_LIMIT = 10.0;
localparam int  HOLDOFF_PERIODS = 48;
localparam real EDGE_OFFSET = 0.05;
localparam real NONE = 100.0;

// results

int  passed = 0;
int  failed = 0;
int  stops = 0;
real worst_latency = 0.0;

task automatic expect_equal(input string what, input logic [31:0] got, input logic [31:0] want);
    if (got === want) begin
        passed++;
    end else begin
        failed++;
        $display("FAIL %s at %0.3f ns: got %0d, expected %0d", what, $realtime, got, want);
    end
endtask

// launch, reset and stops as the output checks see them

real  launch_time;
logic reset_seen = 1'b0;
real  reset_time = -1.0e9;
real  stop_times[$];
real  drop_times[$];
real  last_stop = -1.0e9;
bit   expected_valid = 1'b0;
real  previous_stop = -1.0e9;

always @(en or rst_n) begin
    if ((en && rst_n) === 1'b0) begin
        reset_seen = 1'b1;
        reset_time = $realtime;
    end
end

function automatic real frame_start(input int frame);
    return launch_time + frame * PERIOD;
endfunction

// counter decodes, sampled late in each crossing

initial begin
    int launch;
    int position;
    int frame;
    int cycle;

    forever begin
        wait_for_launch(launch);
        position = FIRST_DECODED;
        while (running(launch)) begin
            wait_until(crossing_time(position) + 0.9 * LSB);
            frame = position / 64;
            cycle = (position % 64) / 8;
            if (running(launch) && position % 8 == 7) begin
                expect_equal($sformatf("pfd_clr in cycle %0d of frame %0d", cycle, frame), 32'(pfd_clr),
                             32'((frame == 0 && cycle < 3) || cycle == 2));
            end
            if (running(launch) && position % 64 == 51) expect_equal("tc low before b = 7", 32'(tc), 0);
            if (running(launch) && position % 64 == 59) expect_equal("tc high before the retime edge", 32'(tc), 1);
            position++;
        end
        wait_for_next_launch(launch);
    end
end

// frame sequences, each frame a stop position in LSB or NONE

real positions[$];
int  named_codes[8] = '{0, 1, 6, 7, 8, 56, 62, 63};

task automatic holdoff_frames(inout int frame, input string prefix);
    positions.delete();
    for (int n = 0; n < HOLDOFF_PERIODS; n++) begin
        positions.push_back((33 * n) % 64 + 0.5);
    end
    run_frames(frame, {prefix, "hold-off"});
    positions = '{30.5};
    run_frames(frame, {prefix, "first after the hold-off"});
endtask

task automatic code_sweeps(inout int frame);
    // every code at its centre and near both of its edges
    positions.delete();
    for (int n = 0; n < 64; n++) positions.push_back((33 * n) % 64 + 0.5);
    run_frames(frame, "centre");
    positions.delete();
    for (int n = 0; n < 64; n++) positions.push_back((33 * n) % 64 + EDGE_OFFSET);
    run_frames(frame, "low edge");
    positions.delete();
    for (int n = 0; n < 64; n++) positions.push_back((33 * n) % 64 + 1.0 - EDGE_OFFSET);
    run_frames(frame, "high edge");

    // latency over one ring cycle in sixteenths of an LSB, alternate stops a cycle apart so
    // that every code differs from the one before
    positions.delete();
    for (int n = 0; n < 128; n++) positions.push_back(32.0 + 8 * (n % 2) + (n + 0.5) / 16.0);
    run_frames(frame, "latency sweep");
    positions = '{24.5};
    run_frames(frame, "filler");
endtask

task automatic missing_stops(inout int frame);
    positions = '{40.5, NONE, 40.5};
    run_frames(frame, "missing stop");
    positions = '{63.95, NONE, 50.5};
    run_frames(frame, "code 63, then a missing stop");
    positions = '{20.5, NONE, 0.5};
    run_frames(frame, "missing stop, then an early one");
    positions = '{30.5, NONE, NONE, 5.5, 60.5};
    run_frames(frame, "two missing stops");
endtask

// EN low for three periods, then a wait for offset into the next period, where the caller
// raises it
task automatic disable_for_three_periods(input real offset, output real rise);
    wait_until(last_stop + 2 * LATENCY_LIMIT);
    en = 1'b0;
    #(3 * PERIOD);
    rise = ($floor($realtime / PERIOD) + 1) * PERIOD + offset;
    wait_until(rise);
endtask

// frames after EN rises again
task automatic frames_after_enable(input string prefix, input string name);
    int frame;

    expected_valid = 1'b0;
    frame = 0;
    holdoff_frames(frame, prefix);
    positions = '{0.5, 1.5, 6.5, 7.5, 8.5, 56.5, 62.5, 63.5};
    run_frames(frame, {name, ", after the hold-off"});
endtask
