# ppm_logic clock tree

# leave fell unbuffered at both latch gates
set_cts_config -skip_nets fell
