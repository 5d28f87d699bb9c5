Catapulse pulse train after enable
.include ../circuits/catapulse.spice
.include antenna_lc.spice

* supply, enable, data held low, frame pad and board network
vsupply src 0 {vdd}
rsupply src vdd 1
vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
rpd pd_source pd 1k
vdata data_source 0 0
rdata data_source data 1k
xtx vdd 0 pd data frame out catapulse
cframe frame 0 1p
xboard src out load antenna_lc

* start in power-down with the Schmitt output low, C_t empty and the oscillator held
.ic v(xtx.xosc.so)=0 v(xtx.xosc.ct)=0 v(xtx.xosc.delay)={vdd}

.control
set num_threads=1
save v(load) v(xtx.clk) v(pd) v(src) v(out) i(vsupply)
* A 1 ns step limit let the cold HBT models stall at the first clk edge at fast_mixed, and 2 ns
* with rshunt still stalled at slow_mixed, -40 C, 1.32 V.
tran 2p 8.5u 0 0.5n

* collector swing over the whole run
meas tran vc_max max v(out)
echo "vc_max_v = $&vc_max"

* waveforms for the train figures
let clk = v(xtx.clk)
set wr_singlescale
set wr_vecnames
wrdata tx_run.txt v(load) clk v(pd) v(src) i(vsupply)

* report the run's time for the bench cost table
rusage totalcputime
.endc
.end
