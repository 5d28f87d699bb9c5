Catapulse power-down after a pulse
.include ../circuits/catapulse.spice
.include antenna_lc.spice

.param sleep_at=100u sleep_edge=1n

* supply, enable, data, frame pad and board network
* data is held high, so every later frame pulses on its falling clk edge and the register holds
* a 1 in power-down, where it leaks most.
vsupply src 0 {vdd}
rsupply src vdd 1
vpd pd_source 0 pulse({vdd} 0 0.2u 1n {sleep_edge} {sleep_at - 0.2u} 200u)
rpd pd_source pd 1k
vdata data_source 0 {vdd}
rdata data_source data 1k
xtx vdd 0 pd data frame out catapulse
cframe frame 0 1p
xboard src out load antenna_lc

* start in power-down with the Schmitt output low, C_t empty and the oscillator held
.ic v(xtx.xosc.so)=0 v(xtx.xosc.ct)=0 v(xtx.xosc.delay)={vdd}

.control
set num_threads=1
save v(src) v(xtx.clk) v(xtx.edge)

* find the second frame's rising and falling clk edges and its drive edge
* The second frame is the first whose bit is 1, so its falling clk edge is the first that sends
* a pulse. At slow_cold that edge comes at 3.8 us. A 2 ns step limit stalled the reference HBTs
* at fast_hot even with rshunt.
tran 2p 4.5u 0 0.5n
let half = 0.5 * v(src)[0]
set half_level = $&half
meas tran second_rise when v(xtx.clk)=half rise=2
meas tran second_fall when v(xtx.clk)=half fall=2
set fall_time = $&second_fall
meas tran second_drive when v(xtx.edge)=$half_level fall=1 td=$fall_time

* list the power-down entries
* The source's own 1 ns fall comes first, so pd leaves its low level 1 ns after sleep_at. In
* the one-shot entries pd starts 1.5 ns after edge falls, once the pulse has begun and while
* fell and fire are still high (fell ends 5.4 to 9.9 ns after clk falls over the corners).
* Each entry stops 0.3 us after its pd edge, which covers pdi, the reference's turn-off and
* the last ring. The fast discharge entry runs last and holds pd for 2.5 us, since idd_na and
* vcap_mv are read from its plot after the loop. Times pass on as variables, because each
* run's vectors stay behind in its own plot.
let oneshot_start = second_drive + 0.5n
let discharge_start = second_rise + 50n
let oneshot_fast_stop = oneshot_start + 0.3u
let oneshot_mid_stop = oneshot_start + 0.31u
let oneshot_slow_stop = oneshot_start + 1.3u
let discharge_slow_stop = discharge_start + 1.3u
let discharge_mid_stop = discharge_start + 0.31u
let discharge_fast_stop = discharge_start + 2.5u
set entries = ( oneshot_1n oneshot_10n oneshot_1u discharge_1u discharge_10n discharge_1n )
set starts = ( $&oneshot_start $&oneshot_start $&oneshot_start $&discharge_start $&discharge_start $&discharge_start )
set edges = ( 1n 10n 1u 1u 10n 1n )
set stops = ( $&oneshot_fast_stop $&oneshot_mid_stop $&oneshot_slow_stop $&discharge_slow_stop $&discharge_mid_stop $&discharge_fast_stop )
let idd_from = discharge_fast_stop - 1u
set idd_from_time = $&idd_from
set idd_to_time = $&discharge_fast_stop
set clamp_values = ( )
set wr_singlescale
set wr_vecnames

foreach k 1 2 3 4 5 6
  alterparam sleep_at = $starts[$k]
  alterparam sleep_edge = $edges[$k]
  reset

  * repeat the save list, which reset clears
  * Without it the clamp current reads as one number, its value at the end of the run.
  save v(xtx.xosc.ct) i(vsupply) v(pd) v(src) v(load)
  save v(xtx.xcore.vreg) v(xtx.xcore.base) @q.xtx.xcore.xqc.qnpn13g2[ic]
  save v(xtx.pdi) v(xtx.clr) v(xtx.clk) v(xtx.rose) v(xtx.fell) v(xtx.fire) v(xtx.edge)
  tran 2p $stops[$k] 0 0.5n

  * void the run on any vector without a waveform
  let clamp_ic = @q.xtx.xcore.xqc.qnpn13g2[ic]
  let clamp_v = v(xtx.xcore.vreg) - v(xtx.xcore.base)
  let supply = i(vsupply)
  let ct = v(xtx.xosc.ct)
  let pdi = v(xtx.pdi)
  let clr = v(xtx.clr)
  let clk = v(xtx.clk)
  let rose = v(xtx.rose)
  let fell = v(xtx.fell)
  let fire = v(xtx.fire)
  let edge = v(xtx.edge)
  let points = length(time)
  foreach vector clamp_ic clamp_v supply ct pdi clr clk rose fell fire edge load pd
    if length($vector) lt 2 or length($vector) ne points
      echo "error: $vector holds no waveform in entry $entries[$k]"
      quit 1
    end
  end

  * take the clamp vce while it conducts
  let clamp_vce = (clamp_ic gt 1u) * clamp_v
  meas tran clamp_vce_$entries[$k]_v max clamp_vce
  meas tran pd_mid_$entries[$k]_s when v(pd)=$half_level rise=1
  let value = clamp_vce_$entries[$k]_v
  set clamp_values = ( $clamp_values $&value )

  * waveforms for the stray pulse count
  wrdata sleep_$entries[$k].txt v(load) v(pd) v(src) pdi clr clk rose fell fire edge
end

* report the power-down current and C_t of the fast discharge entry
meas tran idd avg i(vsupply) from=$idd_from_time to=$idd_to_time
let vcap = ct[length(ct) - 1]
let idd_na = -idd * 1e9
let vcap_mv = vcap * 1e3
echo "idd_na = $&idd_na"
echo "vcap_mv = $&vcap_mv"

* report the worst clamp vce over all entries
let clamp_vce_v = 0
foreach value $clamp_values
  let clamp_vce_v = max(clamp_vce_v, $value)
end
echo "clamp_vce_v = $&clamp_vce_v"

* report the run's time for the bench cost table
rusage totalcputime
.endc
.end
