Catapulse power-down after a pulse
.include ../circuits/catapulse.spice
.include antenna_lc.spice

.param sleep_at=100u sleep_edge=1n

* supply, enable and board network
vsupply src 0 {vdd}
rsupply src vdd 1
vpd pd_source 0 pulse({vdd} 0 0.2u 1n {sleep_edge} {sleep_at - 0.2u} 200u)
rpd pd_source pd 1k
xtx vdd 0 pd out catapulse
xboard src out load antenna_lc

* start in power-down with the Schmitt output low, C_t empty and the oscillator held
.ic v(xtx.xosc.so)=0 v(xtx.xosc.ct)=0 v(xtx.xosc.delay)={vdd}

.control
set num_threads=1
save v(src) v(xtx.clk)

* find the period that starts at the second rising clk edge
* A 2 ns step limit let the cold HBT models stall at the first clk edge.
tran 2p 4u 0 0.5n
let half = 0.5 * v(src)[0]
meas tran second_rise when v(xtx.clk)=half rise=2
meas tran second_fall when v(xtx.clk)=half fall=2

* list the power-down entries
* The fast discharge entry runs last and holds pd for 2.5 us, since idd_na and vcap_mv are
* read from its plot after the loop. Times pass on as variables, because each run's vectors
* stay behind in its own plot.
let charge_start = second_fall + 50n
let discharge_start = second_rise + 50n
let charge_fast_stop = charge_start + 0.5u
let charge_slow_stop = charge_start + 1.5u
let discharge_slow_stop = discharge_start + 1.5u
let discharge_fast_stop = discharge_start + 2.5u
set entries = ( charge_fast charge_slow discharge_slow discharge_fast )
set starts = ( $&charge_start $&charge_start $&discharge_start $&discharge_start )
set edges = ( 1n 1u 1u 1n )
set stops = ( $&charge_fast_stop $&charge_slow_stop $&discharge_slow_stop $&discharge_fast_stop )
set half_level = $&half
let idd_from = discharge_fast_stop - 1u
set idd_from_time = $&idd_from
set idd_to_time = $&discharge_fast_stop
set clamp_values = ( )

foreach k 1 2 3 4
  alterparam sleep_at = $starts[$k]
  alterparam sleep_edge = $edges[$k]
  reset

  * repeat the save list, which reset clears
  * Without it the clamp current reads as one number, its value at the end of the run.
  save v(xtx.xosc.ct) i(vsupply) v(pd)
  save v(xtx.xcore.vreg) v(xtx.xcore.base) @q.xtx.xcore.xqc.qnpn13g2[ic]
  tran 2p $stops[$k] 0 0.5n

  * void the run on any vector without a waveform
  let clamp_ic = @q.xtx.xcore.xqc.qnpn13g2[ic]
  let clamp_v = v(xtx.xcore.vreg) - v(xtx.xcore.base)
  let supply = i(vsupply)
  let ct = v(xtx.xosc.ct)
  let points = length(time)
  foreach vector clamp_ic clamp_v supply ct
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
