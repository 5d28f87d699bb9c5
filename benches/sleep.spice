Catapulse power-down after a pulse
.include ../circuits/catapulse.spice
.include antenna_lc.spice

.param sleep_at=100u

* supply, enable and board network
vsupply src 0 {vdd}
rsupply src vdd 1
vpd pd_source 0 pulse({vdd} 0 0.2u 1n 1n {sleep_at - 0.2u} 200u)
rpd pd_source pd 1k
xtx vdd 0 pd out catapulse
xboard src out load antenna_lc

* start in power-down with the Schmitt output low and C_t empty
.ic v(xtx.xosc.so)=0 v(xtx.xosc.ct)=0

.control
set num_threads=1
save v(src) v(xtx.clk) v(xtx.xosc.ct) i(vsupply)
save v(xtx.xcore.vreg) v(xtx.xcore.base) @q.xtx.xcore.xqc.qnpn13g2[ic]

* find the second rising clk edge after enable
* A 2 ns step limit let the cold HBT models stall at the first clk edge.
tran 2p 4u 0 0.5n
let half = 0.5 * v(src)[0]
meas tran second_edge when v(xtx.clk)=half rise=2

* raise pd 50 ns after it and hold it for 2.5 us
* The times go into variables, since the vectors stay behind in the first run's plot.
let sleep_start = second_edge + 50n
let stop = sleep_start + 2.5u
let from = stop - 1u
set sleep_time = $&sleep_start
set stop_time = $&stop
set from_time = $&from
alterparam sleep_at = $sleep_time
reset
tran 2p $stop_time 0 0.5n
meas tran idd avg i(vsupply) from=$from_time to=$stop_time
let ct = v(xtx.xosc.ct)
let vcap = ct[length(ct) - 1]
let idd_na = -idd * 1e9
let vcap_mv = vcap * 1e3
echo "idd_na = $&idd_na"
echo "vcap_mv = $&vcap_mv"

* check the clamp through the pulses and the power-down edge
let clamp_on = @q.xtx.xcore.xqc.qnpn13g2[ic] gt 1u
let clamp_vce = clamp_on * (v(xtx.xcore.vreg) - v(xtx.xcore.base))
meas tran clamp_vce_v max clamp_vce
.endc
.end
