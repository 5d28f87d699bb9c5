Catapulse with data changing at the sampling instant
.include ../circuits/catapulse.spice
.include antenna_lc.spice

* supply, enable, frame pad and board network
vsupply src 0 {vdd}
rsupply src vdd 1
vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
rpd pd_source pd 1k
xtx vdd 0 pd data frame out catapulse
cframe frame 0 1p
xboard src out load antenna_lc

* behavioural helpers
* Every stimulus current is scaled by live, which is 0 through the operating point, because the
* steep gates below stopped the operating point at slow_mixed.
.param slope=1e9
.func above(x) {0.5*(1+tanh((x-vdd/2)/20m))}
vlive live 0 pwl(0 0 0.1u 0 0.101u 1)

* time each frame from the falling frame edge
* The ramp runs at 1 V/ns while frame is low, is cleared while frame is high and stops near 40 V.
bramp 0 ramp i=v(live)*(1p*slope*(1-above(v(frame)))*0.5*(1-tanh(v(ramp)-40)) - v(ramp)*above(v(frame)))
cramp ramp 0 1p

* hold the ramp at the end of fell, and keep it through the next frame
* The sample freezes within a few ps of fell crossing vdd/2, so stored is the end of fell in
* the frame before, counted from frame falling. One-shot width and period are steady from frame
* to frame, so the next end of fell comes at the same ramp value. stored is closed while fell
* is high, because the slow pad edge of frame can still be above vdd/2 when fell rises.
bsampled 0 sampled i=v(live)*((v(ramp)-v(sampled))*above(v(xtx.fell)))
csampled sampled 0 1p
bstored 0 stored i=v(live)*(1m*(v(sampled)-v(stored))*above(v(frame))*(1-above(v(xtx.fell))))
cstored stored 0 1p

* count rising frame edges
bcount_master 0 count_master i=v(live)*(1m*(v(count)+1-v(count_master))*(1-above(v(frame))))
ccount_master count_master 0 1p
bcount 0 count i=v(live)*(1m*(v(count_master)-v(count))*above(v(frame)))
ccount count 0 1p

* step the data edge across the instant, -150 to 0 ps in frames 2 to 7
* The register's aperture lies about 40 to 100 ps before the end of fell (the latch's setup and
* hold constraints for either data edge), so the steps of 30 ps cover both sides of it. Before
* frame 2 there is no end of fell to aim at, so the offset lies beyond the ramp and data stays low.
boffset offset 0 v=v(count) < 1.5 ? 1e5 : 30*min(max(v(count)-2, 0), 5)-150
bcrossed crossed 0 v=0.5*(1+tanh((v(ramp)-v(stored)-slope*1p*v(offset))/(slope*30p)))

* toggle data once a frame at the crossing
* The master follows only while frame is high, far from the crossing, so it cannot move while
* the toggle itself is moving.
btoggle_master 0 toggle_master i=v(live)*(1m*(v(toggles)+1-v(toggle_master))*above(v(frame)))
ctoggle_master toggle_master 0 1p
btoggles 0 toggles i=v(live)*(50m*(v(toggle_master)-v(toggles))*v(crossed))
ctoggles toggles 0 1p
bdata data_source 0 v={vdd}*0.5*(1-cos(pi*v(toggles)))
rdata data_source data 1k

* end the run 40 ns into frame 8
bdone 0 done i=v(live)*(25u*0.5*(1+tanh((v(count)-7.5)/50m)))
cdone done 0 1p

* start in power-down with the Schmitt output low, C_t empty and the oscillator held
.ic v(xtx.xosc.so)=0 v(xtx.xosc.ct)=0 v(xtx.xosc.delay)={vdd}
.ic v(ramp)=0 v(sampled)=0 v(stored)=0 v(count)=0 v(count_master)=1
.ic v(toggles)=0 v(toggle_master)=1 v(done)=0

.control
set num_threads=1
save v(load) v(frame) v(data) v(pd) v(xtx.fell) v(xtx.rose) v(xtx.fire) v(xtx.edge)
save v(xtx.xlogic.master_q) v(xtx.xlogic.bit_q) v(done)

* run until frame 8 has started
* The stop time only bounds the slowest corner. The step limit is 0.5 ns, a quarter of the tx
* bench's, because at 2 ns the reference's HBT stopped the run at slow_mixed 7.06 us in
* (timestep too small), and at 0.5 ns every corner runs.
stop when v(done) > 1
tran 2p 14u 0 0.5n

* waveforms for the race figures
let frame = v(frame)
let data = v(data)
let fell = v(xtx.fell)
let rose = v(xtx.rose)
let fire = v(xtx.fire)
let edge = v(xtx.edge)
let master = v(xtx.xlogic.master_q)
let bit = v(xtx.xlogic.bit_q)
set wr_singlescale
set wr_vecnames
wrdata race_run.txt v(load) frame data fell rose fire edge master bit v(pd)

* report the run's time for the bench cost table
rusage totalcputime
.endc
.end
