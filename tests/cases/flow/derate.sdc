create_clock -name word_clock -period 4.0000 [get_ports {word_clock}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
