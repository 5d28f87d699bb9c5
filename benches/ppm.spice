Catapulse pulse-position train with data from a host
.include ../circuits/catapulse.spice
.include antenna_lc.spice
.include ppm_host.spice

* supply, enable, frame pad and board network
vsupply src 0 {vdd}
rsupply src vdd 1
vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
rpd pd_source pd 1k
xtx vdd 0 pd data frame out catapulse
cframe frame 0 1p
xboard src out load antenna_lc

* host sending a seven-frame pattern
xhost vdd 0 frame data ppm_host

* start in power-down with the Schmitt output low, C_t empty and the oscillator held
.ic v(xtx.xosc.so)=0 v(xtx.xosc.ct)=0 v(xtx.xosc.delay)={vdd}


.control
set num_threads=1
save v(load) v(frame) v(data) v(pd) v(src) i(vsupply)

* run ten frames at the slowest rate
* The first frame starts up to 1.9 us after enable at 0.77 MHz, so 14 us holds nine whole frames.
* With the tx bench's 2 ns step limit the reference's HBTs stopped the run with "timestep too
* small" as data changed, at tt and at -40 C, 1.08 V, so the step limit stays at 0.5 ns.
tran 2p 14u 0 0.5n

* waveforms for the frame figures
let frame = v(frame)
let data = v(data)
set wr_singlescale
set wr_vecnames
wrdata ppm_run.txt v(load) frame data v(pd) v(src) i(vsupply)

* report the run's time for the bench cost table
rusage totalcputime
.endc
.end
