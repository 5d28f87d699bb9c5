# ppm_logic timing

# Time the fastest frame (1.4 MHz). Every margin below is a share of the
# period or fixed, so slower frames only add slack.
set clk_period 714.0

# clk duty of 45 to 55 %, one-shot width w of 3 to 20 ns
set half [expr {0.45 * $clk_period}]
set duty_spread [expr {0.1 * $clk_period}]
set shot_min 3.0
set shot_max 20.0

# host reference, clk rising
create_clock -name frame -period $clk_period

# The master latch closes on data as fell falls, w after clk falls. The
# waveform holds the earliest such edge (short half period, shortest w) for
# setup, and the hold uncertainty moves it to the latest (long half period,
# longest w).
set fell_rise $half
set fell_fall [expr {$half + $shot_min}]
create_clock -name fell -period $clk_period -waveform [list $fell_rise $fell_fall] [get_ports fell]

# Apply the spread only from the host to the master. The path from master to
# slave starts and ends on the same fell edge, so the spread would make its
# hold check fail for nothing.
set_clock_uncertainty -hold -from [get_clocks frame] -to [get_clocks fell] \
  [expr {$duty_spread + $shot_max - $shot_min}]

# The host changes data 1 to 20 ns after clk rises, frame's buffer included.
set_input_delay -clock frame -max 20.0 [get_ports data]
set_input_delay -clock frame -min 1.0 [get_ports data]

# rose starts the frame
set_input_delay -clock frame 0.0 [get_ports rose]

# fire settles before the next frame starts
set_output_delay -clock frame -max 0.0 [get_ports fire]

# Hold the one-shots' way to fire under 2 ns. That keeps the pulse well inside
# the 30 ns window of a good frame, and any skew between the rising and falling
# delays small against the shortest one-shot of 3 ns.
set_max_delay 2.0 -from [get_ports {rose fell}] -to [get_ports fire]

# pd is released while clk is held low, and the first fell follows a whole
# charge ramp of the oscillator, so the clear needs no recovery check.
set_false_path -from [get_ports pd]

# One-shots and host drive like a small buffer, and fire sees edge_chain's
# first inverter and its wire (about 10 fF).
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [get_ports fire]
