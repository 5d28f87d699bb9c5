Catapulse supply ramp with pd low and the register at 1
.include ../circuits/catapulse.spice
.include antenna_lc.spice
.include ppm_host.spice

* supply ramp, pd held low, frame pad and board network
* The ramp starts at 0.2 V, where the latches already hold a state, so that .ic can put the
* register at 1 as a power-up would at its worst. It then rises to vdd in 10 us.
vsupply src 0 pwl(0 0.2 10u {vdd})
rsupply src vdd 1
vpd pd 0 0
xtx vdd 0 pd data frame out catapulse
cframe frame 0 1p
xboard src out load antenna_lc

* host sending a seven-frame pattern at the levels of the settled supply
xhost vdd 0 frame data ppm_host

* start with both latches of the register at 1
.ic v(xtx.xlogic.xmaster_q__dlatch_pp0_.qint)=0.2 v(xtx.xlogic.xbit_q__dlatch_np0_.qint)=0.2

* start the held nodes at the supply, where their MIMs to vdd carry them from 0 V
* The receiver's stopped node and the oscillator's delay node ride up with vdd until the
* reference runs. The operating point at 0.2 V would otherwise leave them at 0 V.
.ic v(xtx.xrx.stopped)=0.2 v(xtx.xosc.delay)=0.2 v(xtx.xosc.so)=0 v(xtx.xosc.ct)=0

.control
set num_threads=1
save v(load) v(frame) v(data) v(src) v(xtx.fire) v(xtx.xlogic.xmaster_q__dlatch_pp0_.qint) v(xtx.xlogic.xbit_q__dlatch_np0_.qint)

* run the ramp and four frames at the slowest rate
tran 2p 15.5u 0 0.5n

* stop unless both storage nodes started at 1
* The receiver's clear is already asserted at 0.2 V, so the latches' outputs read 0 from the
* first point, and only their storage nodes show that .ic reached them.
meas tran master_start find v(xtx.xlogic.xmaster_q__dlatch_pp0_.qint) at=0
meas tran slave_start find v(xtx.xlogic.xbit_q__dlatch_np0_.qint) at=0
if master_start lt 0.1 or slave_start lt 0.1
  echo "error: the register's storage nodes did not start at 1"
  quit 1
end

* waveforms for the frame figures
let frame = v(frame)
let data = v(data)
let fire = v(xtx.fire)
set wr_singlescale
set wr_vecnames
wrdata ppm_ramp.txt v(load) frame data fire v(src)

* report the run's time for the bench cost table
rusage totalcputime
.endc
.end
