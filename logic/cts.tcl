# ppm_logic clock tree

# leave fell unbuffered
set_cts_config -skip_nets fell
