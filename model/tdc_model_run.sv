`timescale 1fs/1fs

module tdc_model_run #(
    parameter real OUTPUT_DELAY_PS = 0.0,
    parameter real INTERNAL_DELAY_PS = 0.0
);

    localparam real NS = 1.0e6;
    localparam real READ_DELAY = 10.0 * NS;
    localparam real STOP_WIDTH = 2.0 * NS;
    localparam int  HOLDOFF_FRAMES = 50;

    `include "tdc_model_pins.svh"

    initial begin
        string stops_path;
        string codes_path;
        string line;
        int stops;
        int codes;
        int count;
        int frame;
        int line_number;
        int stop_count;
        real offset;
        real period;
        real first;
        real stop_time;
        real previous;
        string extra;

        // a stop a line, as a frame after the hold-off and a time in ps after its reference edge
        if (!$value$plusargs("stops=%s", stops_path)) $fatal(1, "run: no +stops=FILE");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "run: no +codes=FILE");
        stops = $fopen(stops_path, "r");
        if (stops == 0) $fatal(1, "run: cannot open '%s'", stops_path);
        codes = $fopen(codes_path, "w");
        if (codes == 0) $fatal(1, "run: cannot write '%s'", codes_path);

        wait (model.loaded);
        period = model.period;

        // pins unknown until driven, as in the co-simulation, so that the reset is an edge
        #(1.0 * NS);
        en = 1'b0;
        rst_n = 1'b0;
        ref_pin = 1'b0;
        stop_pin = 1'b0;

        // reference rising half a period into every period; enable with it low, so the ring
        // launches on its second rising edge
        fork
            drive_reference(period, 0.5);
        join_none
        wait_until(period / 4.0);
        en = 1'b1;
        rst_n = 1'b1;
        first = (2 + HOLDOFF_FRAMES) * period - period / 2.0;

        previous = -1.0e30;
        stop_count = 0;
        line_number = 0;
        while ($fgets(line, stops)) begin
            line_number++;
            count = $sscanf(line, "%d %f %s", frame, offset, extra);
            if (count <= 0) continue;
            if (count != 2 || frame < 0 || offset < 0.0 || offset >= period / 1000.0) begin
                $fatal(1, "run: %s line %0d: expected a frame and a time in the period", stops_path, line_number);
            end
            stop_time = first + frame * period + offset * 1000.0;
            if (stop_time < previous + READ_DELAY) begin
                $fatal(1, "run: %s line %0d: stop less than 10 ns after the one before", stops_path, line_number);
            end
            previous = stop_time;

            wait_until(stop_time);
            stop_pin = 1'b1;
            #(STOP_WIDTH);
            stop_pin = 1'b0;
            wait_until(stop_time + READ_DELAY);
            $fdisplay(codes, "%0d %0d %b", stop_count, code, valid);
            stop_count++;
        end
        $fclose(stops);

        // the launching edge is compared within 1 fs, because it is a sum of real delays
        if (model.launches != 1 || model.launch_reference - (2 * period - period / 2.0) > 1.0
                || model.launch_reference - (2 * period - period / 2.0) < -1.0) begin
            $fatal(1, "run: the ring launched %0d times, last from %0.1f ps, not once from %0.1f ps",
                   model.launches, model.launch_reference / 1000.0, (2 * period - period / 2.0) / 1000.0);
        end
        if (model.missed_injections != 0) begin
            $fatal(1, "run: the ring missed %0d re-injections", model.missed_injections);
        end
        $fdisplay(codes, "done %0d", stop_count);
        $fclose(codes);
        $finish;
    end

endmodule
