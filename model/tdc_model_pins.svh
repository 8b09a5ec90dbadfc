// The pins and the timed model around the logic, for a testbench module that declares
// OUTPUT_DELAY_PS and INTERNAL_DELAY_PS. The pins stay unknown until the testbench drives
// them, as in the co-simulation.

logic       en;
logic       rst_n;
logic       ref_pin;
logic       stop_pin;
logic [5:0] code;
logic       valid;

tdc_model #(
    .OUTPUT_DELAY_PS   (OUTPUT_DELAY_PS),
    .INTERNAL_DELAY_PS (INTERNAL_DELAY_PS)
) model (
    .EN    (en),
    .RST_N (rst_n),
    .REF   (ref_pin),
    .STOP  (stop_pin),
    .CODE  (code),
    .VALID (valid)
);

task automatic wait_until(input real t);
    if (t > $realtime) #(t - $realtime);
endtask

// REF high for half of each period, rising at n + phase periods
task automatic drive_reference(input real period, input real phase);
    for (int n = 0; ; n++) begin
        wait_until((n + phase) * period);
        ref_pin = 1'b1;
        wait_until((n + phase + 0.5) * period);
        ref_pin = 1'b0;
    end
endtask
