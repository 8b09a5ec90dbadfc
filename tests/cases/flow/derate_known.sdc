current_design tdc_logic
set_load -pin_load 0.0050 [get_ports {tc}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
