set_timing_derate -early 0.95x
set_timing_derate -late 1.0500
