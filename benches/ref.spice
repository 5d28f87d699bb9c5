* PTAT reference start-up
.include ../circuits/ptat_ref.spice
.include ../circuits/relax_osc.spice
.include ../circuits/pulse_core.spice
.include antenna_lc.spice

* Run 1 holds vdd settled and drops pd at 2 us; run 2 ramps vdd from 0 in 10 us with pd low.
.param start_v={vdd} ramp=1n pd_high={vdd}

* Feed supply and enable
Vsup sup 0 PWL(0 {start_v} {ramp} {vdd})
Rsup sup vdd 1
Vpd pdsrc 0 PULSE({pd_high} 0 2u 1n 1n 1 2)
Rpd pdsrc pd 1k

* Feed the reference through its own ammeter
Vcell vdd cell 0
Xref cell 0 pd vbp vbn ptat_ref

* Load with the oscillator
Xosc vdd 0 pd vbp vbn clk relax_osc
Cclk clk 0 10f

* Load with pulse_core, its edge held low so that it sends no pulse
Vedge edge 0 0
Xcore vdd 0 pd vbp edge out pulse_core
Xtank vdd out load antenna_lc

* Probe with a unit mirror
* The meter sees the probe current through a 10 ns low-pass. Each clk edge of relax_osc kicks
* pd and vdd, and the probe's own channel charge then returns a spike of a few tens of ps that
* reached 6 % at fast_mixed, while the mirror current itself moved well under 1 %.
XMPP probe vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Cmeter probe 0 10p
Rmeter probe meter 1k
Vprobe meter 0 0

* Start in power-down with the Schmitt output low and C_t empty
.ic v(xosc.so)=0 v(xosc.ct)=0

* Guide the operating point to the power-down state
* At fast_mixed, -40 C the cold HBTs of the reference stalled gmin and source stepping from
* zero, so the mirror gates and the Q1 base get their power-down levels. In run 2 start_v is 0.
.nodeset v(vbp)={start_v} v(vbn)=0 v(xref.xcore.base)=0

.control
set num_threads=1
save i(vprobe) i(vcell)

* Run 1: enable with vdd settled
tran 2n 16u 0 5n
let probe = i(vprobe)
let final = probe[length(time) - 1]
meas tran ipd_amps avg i(vcell) from=1.5u to=1.9u
let outside = abs(probe - final) gt 0.05 * abs(final)
let late = vecmax(time * outside)
let start = 1e6 * (late - 2u)
let dead = abs(final) lt 20n or late gt 15u
set start_pd = $&start
set dead_pd = $&dead
set final_pd = $&final
let ipd_na = 1e9 * ipd_amps
set ipd = $&ipd_na

* Run 2: slow supply ramp with pd low
alterparam start_v = 0
alterparam ramp = 10u
alterparam pd_high = 0
reset
tran 2n 16u 0 5n
let probe = i(vprobe)
let final = probe[length(time) - 1]
let outside = abs(probe - final) gt 0.05 * abs(final)
let late = vecmax(time * outside)
let start = 1e6 * (late - 10u)
if start lt 0
  let start = 0
end
let dead = abs(final) lt 20n or late gt 15u

* Void the bench when either run never starts or never settles
if dead or $dead_pd
  echo "error: reference did not start or did not settle"
else
  let start_us = start
  if $start_pd gt start
    let start_us = $start_pd
  end
  let iref_na = 1e9 * abs(final)
  echo "start_us = $&start_us"
  echo "start_pd_us = $start_pd"
  echo "start_ramp_us = $&start"
  echo "iref_na = $&iref_na"
  echo "ipd_na = $ipd"
end

* report the run's time for the bench cost table
rusage totalcputime
.endc
.end
