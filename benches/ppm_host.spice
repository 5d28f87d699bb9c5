* PPM host

* Three-stage LFSR clocked by frame
* XNOR feedback from stages 2 and 3 gives the seven-frame sequence 1101000 from the all-zero
* start, which holds every bit pair. The stages are ngspice's digital models, so the host adds
* no analog nodes. Hosts of the kit's flip-flops and latches stopped the runs with "timestep
* too small" about 15 ns after their clock edges. Data changes 15 ns after frame crosses 0.6 vdd,
* inside the 1 to 20 ns that ppm_logic's timing allows.
.subckt ppm_host vdd vss frame data
aframe [frame] [clock] host_receiver
astage1 feedback clock null null s1 s1_n host_stage
astage2 s1 clock null null s2 s2_n host_stage
astage3 s2 clock null null s3 s3_n host_stage
afeedback [s2 s3] feedback host_xnor

* drive the pin through the host's pad
adriver [s1] [pin] host_driver
rsource pin data 1k

.model host_receiver adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})
.model host_stage d_dff(clk_delay=15n set_delay=1n reset_delay=1n ic=0)
.model host_xnor d_xnor(rise_delay=1n fall_delay=1n)
.model host_driver dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.ends ppm_host
