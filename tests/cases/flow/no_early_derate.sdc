current_design puf_seq
set_timing_derate -late 1.0500
set_timing_derate -data -early 0.9500
