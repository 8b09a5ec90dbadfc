`timescale 1fs/1fs

module tdc_model #(
    // the logic's register delays, which must match output_delay_ps and internal_delay_ps
    parameter real   OUTPUT_DELAY_PS = 0.0,
    parameter real   INTERNAL_DELAY_PS = 0.0,
    // +model_parameters=FILE overrides it
    parameter string PARAMETERS = ""
) (
    input  logic       EN,
    input  logic       RST_N,
    input  logic       REF,
    input  logic       STOP,
    output logic [5:0] CODE,
    output logic       VALID
);

    localparam real PS = 1000.0;
    localparam int KEYS = 12;

    // parameters, in fs once read

    real period;
    real crossing0;
    real stage[8];
    real step;
    real sample[8];
    real arbiter;
    real stop_logic;
    real ck_a_delay;
    real ck_b_delay;
    real ref_logic;
    real output_delay;
    real internal_delay;
    bit  loaded = 1'b0;

    // d'_j, the ring period as the sum of d', and sums of d' from stage 0 and from stage 4
    real scaled[8];
    real ring_period;
    real from_rise[9];
    real from_fall[5];

    // parameter file

    function automatic string key_name(input int index);
        case (index)
            0: return "period_ps";
            1: return "crossing0_ps";
            2: return "stage_ps";
            3: return "step_ps";
            4: return "sample_ps";
            5: return "arbiter_ps";
            6: return "stop_logic_ps";
            7: return "ck_a_ps";
            8: return "ck_b_ps";
            9: return "ref_logic_ps";
            10: return "output_delay_ps";
            11: return "internal_delay_ps";
            default: return "";
        endcase
    endfunction

    function automatic int key_index(input string key);
        for (int index = 0; index < KEYS; index++) begin
            if (key == key_name(index)) return index;
        end
        return -1;
    endfunction

    function automatic void read_parameters(input string path);
        int file;
        int line_number;
        int index;
        int count;
        int wanted;
        string line;
        string key;
        string extra;
        real values[8];
        bit seen[KEYS];

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open parameter file '%s'", path);
        foreach (seen[i]) seen[i] = 1'b0;
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            key = "";
            if ($sscanf(line, "%s", key) < 1 || key.substr(0, 0) == "#") continue;
            index = key_index(key);
            if (index < 0) $fatal(1, "model: %s line %0d: unknown key '%s'", path, line_number, key);
            if (seen[index]) $fatal(1, "model: %s line %0d: %s given twice", path, line_number, key);
            seen[index] = 1'b1;

            // one value, or eight for the stages and the sampling instants; a stray token fills extra
            if (index == 2 || index == 4) begin
                wanted = 8;
                count = $sscanf(line, "%s %f %f %f %f %f %f %f %f %s", key, values[0], values[1], values[2],
                                values[3], values[4], values[5], values[6], values[7], extra);
            end else begin
                wanted = 1;
                count = $sscanf(line, "%s %f %s", key, values[0], extra);
            end
            if (count != wanted + 1) begin
                $fatal(1, "model: %s line %0d: %s needs %0d numbers", path, line_number, key, wanted);
            end
            for (int i = 0; i < wanted; i++) begin
                if (values[i] != values[i] || values[i] > 1.0e12 || values[i] < -1.0e12) begin
                    $fatal(1, "model: %s line %0d: %s is not a finite number", path, line_number, key);
                end
            end

            case (index)
                0: period = values[0] * PS;
                1: crossing0 = values[0] * PS;
                2: for (int j = 0; j < 8; j++) stage[j] = values[j] * PS;
                3: step = values[0] * PS;
                4: for (int k = 0; k < 8; k++) sample[k] = values[k] * PS;
                5: arbiter = values[0] * PS;
                6: stop_logic = values[0] * PS;
                7: ck_a_delay = values[0] * PS;
                8: ck_b_delay = values[0] * PS;
                9: ref_logic = values[0] * PS;
                10: output_delay = values[0] * PS;
                11: internal_delay = values[0] * PS;
            endcase
        end
        $fclose(file);
        for (int i = 0; i < KEYS; i++) begin
            if (!seen[i]) $fatal(1, "model: %s: no %s", path, key_name(i));
        end
    endfunction

    function automatic void check_parameters(input string path);
        real latest;

        if (period <= 0.0) $fatal(1, "model: %s: period_ps must be positive", path);
        if (period + step <= 0.0) $fatal(1, "model: %s: step_ps must be above minus the period", path);
        foreach (stage[j]) begin
            if (stage[j] <= 0.0) $fatal(1, "model: %s: every stage_ps must be positive", path);
        end
        if (crossing0 < 0.0 || arbiter < 0.0 || stop_logic < 0.0 || ck_a_delay < 0.0 || ck_b_delay < 0.0
                || ref_logic < 0.0 || output_delay < 0.0 || internal_delay < 0.0) begin
            $fatal(1, "model: %s: a delay is negative", path);
        end
        latest = 0.0;
        foreach (sample[k]) begin
            if (sample[k] < 0.0) $fatal(1, "model: %s: a sample_ps is negative", path);
            if (sample[k] > latest) latest = sample[k];
        end
        if (arbiter <= latest) $fatal(1, "model: %s: arbiter_ps must come after every sample_ps", path);

        // The logic's delays are Verilog parameters, so the file can only confirm them.
        if (output_delay / PS - OUTPUT_DELAY_PS > 0.001 || output_delay / PS - OUTPUT_DELAY_PS < -0.001) begin
            $fatal(1, "model: %s: output_delay_ps is %0.3f but the logic was built with %0.3f", path,
                   output_delay / PS, OUTPUT_DELAY_PS);
        end
        if (internal_delay / PS - INTERNAL_DELAY_PS > 0.001 || internal_delay / PS - INTERNAL_DELAY_PS < -0.001) begin
            $fatal(1, "model: %s: internal_delay_ps is %0.3f but the logic was built with %0.3f", path,
                   internal_delay / PS, INTERNAL_DELAY_PS);
        end
    endfunction

    // d'_j = d_j (T + e) / (8 sum d)
    function automatic void scale_stages(input string path);
        real total;

        total = 0.0;
        foreach (stage[j]) total += stage[j];
        ring_period = (period + step) / 8.0;
        foreach (stage[j]) scaled[j] = stage[j] * ring_period / total;
        if (scaled[7] <= step) $fatal(1, "model: %s: step_ps leaves crossing 63 after the injected edge", path);

        from_rise[0] = 0.0;
        for (int j = 0; j < 8; j++) from_rise[j + 1] = from_rise[j] + scaled[j];
        from_fall[0] = 0.0;
        for (int j = 0; j < 4; j++) from_fall[j + 1] = from_fall[j] + scaled[j + 4];
    endfunction

    initial begin
        string path;

        path = PARAMETERS;
        void'($value$plusargs("model_parameters=%s", path));
        if (path == "") $fatal(1, "model: no parameter file, give +model_parameters=FILE");
        read_parameters(path);
        check_parameters(path);
        scale_stages(path);
        loaded = 1'b1;
    end

    // crossing m of a frame: t0 + sum over i < m of d'_(i mod 8)
    function automatic real offset(input int m);
        return (m / 8) * ring_period + from_rise[m % 8];
    endfunction

    task automatic wait_until(input real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    // logic

    logic       ref_gated;
    logic       stop_gated;
    logic       ref_mux;
    logic       ref_ck;
    logic       stop_ck;
    logic       ck_a;
    logic       ck_b;
    logic [7:0] taps;
    logic [7:0] decided;
    logic [7:0] arb;
    logic       tc;
    logic       hold;
    logic       pfd_clr;

    tdc_cosim #(
        .OUTPUT_DELAY   (OUTPUT_DELAY_PS / PS),
        .INTERNAL_DELAY (INTERNAL_DELAY_PS / PS)
    ) logic_core (
        .din  ({EN, RST_N, ck_a, ck_b, stop_ck, ref_ck, arb}),
        .dout ({tc, hold, pfd_clr, VALID, CODE})
    );

    // edge receivers and paths to the mux and the logic

    assign ref_gated = REF & EN;
    assign stop_gated = STOP & EN;

    always @(ref_gated) begin
        wait (loaded);
        ref_mux <= #(crossing0) ref_gated;
        ref_ck <= #(ref_logic) ref_gated;
    end

    always @(stop_gated) begin
        wait (loaded);
        stop_ck <= #(stop_logic) stop_gated;
    end

    // ck_a is tap 3 inverted and ck_b tap 7 inverted
    always @(taps[7]) begin
        wait (loaded);
        ck_a <= #(ck_a_delay) taps[7];
    end

    always @(taps[3]) begin
        wait (loaded);
        ck_b <= #(ck_b_delay) taps[3];
    end

    // arbiters: arb[k] at the stop plus a takes tap k against tap k + 4 at the stop plus s_k

    for (genvar k = 0; k < 8; k++) begin : arbiters
        always @(posedge stop_gated) begin
            if (stop_gated === 1'b1) begin
                #(sample[k]);
                decided[k] = taps[k];
            end
        end
    end

    always @(posedge stop_gated) begin
        if (stop_gated === 1'b1) begin
            #(arbiter);
            arb = decided;
        end
    end

    // ring

    int  generation = 0;
    int  newest = 0;
    bit  running = 1'b0;
    bit  select = 1'b0;
    real last_ref_mux = 0.0;
    int  launches = 0;
    int  late_launches = 0;
    int  early_launches = 0;
    int  missed_injections = 0;
    real launch_reference = 0.0;

    // at crossing m phase (m - 1) mod 8 rises and phase (m + 3) mod 8 falls
    task automatic crossing(input int m);
        taps[(m + 7) % 8] = 1'b1;
        taps[(m + 3) % 8] = 1'b0;
    endtask

    function automatic void launch(input real reference);
        running = 1'b1;
        launches++;
        launch_reference = reference;
    endfunction

    // One frame from its crossing 0 at zero. Crossings 0 to 4 are the same whether the ring is
    // parked or running. Past 63 the ring runs free until a reference edge is injected.
    task automatic run_frame(input int id, input int gen, input real zero, input int first, input real shift);
        for (int m = first; ; m++) begin
            wait_until(zero + shift + offset(m));
            if (gen != generation || id != newest) return;
            if (m % 64 == 0 && m > 0 && select) return;
            crossing(m);
            if (m == 4 && !running) begin
                if (hold !== 1'b0) return;
                launch(zero - crossing0);
            end
            if (m % 64 == 4) select = 1'b0;
            if (m % 64 == 60) select = (tc === 1'b1);
        end
    endtask

    // the parked ring follows the reference at the mux: crossings 1 to 4 after it rises, 5 to 8 after it falls
    task automatic settle(input bit high, input int gen);
        real zero;

        zero = $realtime;
        for (int j = 1; j <= 4; j++) begin
            wait_until(zero + (high ? from_rise[j] : from_fall[j]));
            if (gen != generation || running) return;
            crossing(high ? j : j + 4);
        end
    endtask

    // the mux injects the reference edge while q holds the select open, or passes it while parked
    always @(posedge ref_mux) begin
        if (ref_mux === 1'b1 && EN === 1'b1) begin
            last_ref_mux = $realtime;
            if (!running || select) begin
                newest++;
                fork
                    run_frame(newest, generation, $realtime, 0, 0.0);
                join_none
            end else begin
                missed_injections++;
            end
        end
    end

    always @(negedge ref_mux) begin
        if (ref_mux === 1'b0 && EN === 1'b1 && !running) begin
            fork
                settle(1'b0, generation);
            join_none
        end
    end

    // Hold parks the ring on the reference. A hold that falls outside crossings 0 to 4 of a
    // reference edge starts the ring from its parked state at once, shifted against REF.
    always @(hold) begin
        if (hold !== 1'b0 && running) begin
            generation++;
            running = 1'b0;
            select = 1'b0;
            fork
                settle(ref_mux === 1'b1, generation);
            join_none
        end else if (hold === 1'b0 && !running && EN === 1'b1 && loaded) begin
            if (ref_mux === 1'b0) begin
                early_launches++;
                launch($realtime - crossing0);
                newest++;
                fork
                    run_frame(newest, generation, $realtime, 0, 0.0);
                join_none
            end else if (ref_mux === 1'b1 && $realtime >= last_ref_mux + offset(4)) begin
                late_launches++;
                launch(last_ref_mux - crossing0);
                newest++;
                fork
                    run_frame(newest, generation, last_ref_mux, 5, $realtime - last_ref_mux - offset(4));
                join_none
            end
        end
    end

    // power-down clamps every stage in the parked state of a low reference
    always @(EN) begin
        generation++;
        running = 1'b0;
        select = 1'b0;
        taps = (EN === 1'b1 || EN === 1'b0) ? 8'hf0 : 8'hxx;
    end

endmodule
