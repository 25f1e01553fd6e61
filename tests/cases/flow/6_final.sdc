current_design tcam_seq
create_clock -name CLK -period 2.5000 [get_ports {CLK}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
