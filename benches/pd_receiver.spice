Catapulse pd receiver
.include ../circuits/ptat_ref.spice
.include ../circuits/pd_receiver.spice

* Run 1 holds vdd settled: power-down, enable with a 1 ns edge, then pd up and down with 1 us
* edges. Run 2 ramps vdd from 0 in 10 us with pd low.
.param start_v={vdd} ramp=1n pd_high={vdd}
.csparam half={vdd/2}
.csparam supply={vdd}

* feed supply and enable
Vsup sup 0 PWL(0 {start_v} {ramp} {vdd})
Rsup sup vdd 1
Vpd pdsrc 0 PWL(0 {pd_high} 5u {pd_high} 5.001u 0 15u 0 16u {pd_high} 20u {pd_high} 21u 0)
Rpd pdsrc pd 1k

* feed the receiver through its own ammeter
Vcell vdd cell 0
Xrx cell 0 pd vbn drive clr pd_receiver

* meter what pdi sources into its load
* In power-down the NMOS gates on pdi draw tunnelling current, about 5 nA per um2 at fast_hot.
Vload drive pdi 0

* load pdi with the macro's pd gates and route, clr with the register
Cpdi pdi 0 60f
Cclr clr 0 5f

* run the reference from pdi, as the macro wires it
Xref vdd 0 pdi vbp vbn ptat_ref

* start in power-down
* The mirror gates and the Q1 base get their power-down levels, since the cold HBTs can stall
* the operating point from zero. In run 2 start_v is 0 and every node starts at 0.
.nodeset v(vbp)={start_v} v(vbn)=0 v(xref.xcore.base)=0
.nodeset v(xrx.pdb)=0 v(pdi)={start_v} v(xrx.stopped)={start_v} v(clr)={start_v}

.control
set num_threads=1
save v(vdd) v(pd) v(pdi) v(clr) v(vbn) i(vcell) i(vload)

* Run 1: enable, then slow pd edges
echo "run 1: pd edges with vdd settled"
tran 1n 23u 0 5n
let points = length(time)
if points lt 2 or length(v(pdi)) ne points
  echo "error: run 1 holds no waveform"
  quit 1
end

* check the power-down state before enable
meas tran clr_sleep find v(clr) at=4.9u
meas tran pdi_sleep find v(pdi) at=4.9u
if clr_sleep lt 0.9 * $&supply or pdi_sleep lt 0.9 * $&supply
  echo "error: pdi or clr is not high in power-down"
  quit 1
end

* take the currents
meas tran idd_pd avg i(vcell) from=4u to=5u
meas tran idd_on avg i(vcell) from=13u to=15u
meas tran load_pd avg i(vload) from=4u to=5u
let pdi_load_na = 1e9 * load_pd
let idd_pd_na = 1e9 * idd_pd
let idd_on_na = 1e9 * idd_on

* time the release of clr after the fast edge
meas tran pd_fall when v(pd)=$&half fall=1
meas tran clr_fall when v(clr)=$&half fall=1 from=5u
meas tran clr_running find v(clr) at=15u
if clr_running gt 0.1 * $&supply
  echo "error: clr did not fall with the reference running"
  quit 1
end
let clr_release_us = 1e6 * (clr_fall - pd_fall)

* find the thresholds on the slow edges
meas tran pdi_rise when v(pdi)=$&half rise=1 from=15u
meas tran pdi_fall when v(pdi)=$&half fall=1 from=20u
meas tran rise_v find v(pd) at=$&pdi_rise
meas tran fall_v find v(pd) at=$&pdi_fall
let hysteresis_v = rise_v - fall_v

* time the pdi edges on the slow pd edges
let low_level = 0.1 * $&supply
let high_level = 0.9 * $&supply
meas tran rise_start when v(pdi)=$&low_level rise=1 from=15u
meas tran rise_end when v(pdi)=$&high_level rise=1 from=15u
meas tran fall_start when v(pdi)=$&high_level fall=1 from=20u
meas tran fall_end when v(pdi)=$&low_level fall=1 from=20u
let pdi_rise_ns = 1e9 * (rise_end - rise_start)
let pdi_fall_ns = 1e9 * (fall_end - fall_start)

* count pdi transitions over the whole run
* Three are expected (the fast fall and the two slow edges); any more is a burst.
let above = v(pdi) gt $&half
let last = points - 1
let before = points - 2
let steps = above[1,$&last] - above[0,$&before]
let pdi_extra_edges = floor(mean(abs(steps)) * length(steps) + 0.5) - 3

* report run 1
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hysteresis_v = $&hysteresis_v"
echo "pdi_rise_ns = $&pdi_rise_ns"
echo "pdi_fall_ns = $&pdi_fall_ns"
echo "pdi_extra_edges = $&pdi_extra_edges"
echo "clr_release_us = $&clr_release_us"
echo "idd_pd_na = $&idd_pd_na"
echo "idd_on_na = $&idd_on_na"
echo "pdi_load_na = $&pdi_load_na"

* Run 2: slow supply ramp with pd low
echo "run 2: supply ramp with pd low"
alterparam start_v = 0
alterparam ramp = 10u
alterparam pd_high = 0
reset
save v(vdd) v(pd) v(pdi) v(clr) v(vbn) i(vcell)
tran 2n 20u 0 5n
let points = length(time)
if points lt 2 or length(v(clr)) ne points
  echo "error: run 2 holds no waveform"
  quit 1
end

* find the window from vdd at 0.6 V to vbn at 90 % of its final value
let vbn_final = v(vbn)[points - 1]
if vbn_final lt 0.1
  echo "error: the reference did not start after the ramp"
  quit 1
end
meas tran supply_up when v(vdd)=0.6 rise=1
let vbn_low = v(vbn) lt 0.9 * vbn_final
let vbn_up = vecmax(time * vbn_low)

* take the lowest clr in the window, in volts and as a fraction of vdd
* The window is empty when vbn is up before vdd reaches 0.6 V, and then holds no figure.
let ramp_window_us = 1e6 * (vbn_up - supply_up)
let window = (time ge supply_up) * (time le vbn_up)
let clr_v = v(clr) + 10 * (1 - window)
let clr_fraction = v(clr) / (v(vdd) + 1e-3) + 10 * (1 - window)
let ramp_clr_min_v = vecmin(clr_v)
let ramp_clr_min_frac = vecmin(clr_fraction)

* time the release of clr from the end of the ramp
let clr_end = v(clr)[points - 1]
if clr_end gt 0.1 * $&supply
  echo "error: clr did not fall after the ramp"
  quit 1
end
let clr_high = v(clr) gt 0.5 * v(vdd)
let clr_last = vecmax(time * clr_high)
let ramp_clr_release_us = 1e6 * (clr_last - 10u)
meas tran ramp_clr_fall_vdd_v find v(vdd) at=$&clr_last
let ramp_vbn_up_us = 1e6 * (vbn_up - 10u)

* report run 2
echo "ramp_window_us = $&ramp_window_us"
if ramp_window_us gt 0
  echo "ramp_clr_min_v = $&ramp_clr_min_v"
  echo "ramp_clr_min_frac = $&ramp_clr_min_frac"
else
  echo "note: vbn was up before vdd reached 0.6 V"
end
echo "ramp_clr_release_us = $&ramp_clr_release_us"
echo "ramp_vbn_up_us = $&ramp_vbn_up_us"
echo "ramp_clr_fall_vdd_v = $&ramp_clr_fall_vdd_v"

* report the run's time for the bench cost table
rusage totalcputime
.endc
.end
