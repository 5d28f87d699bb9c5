* osc bench: reference, oscillator and edge chain load

.include ../circuits/ptat_ref.spice
.include ../circuits/relax_osc.spice
.include ../circuits/edge_chain.spice

* supply and enable
Vsup sup 0 {vdd}
Rsup sup vdd 1
Vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 51n 0)
Rpd pdsrc pd 1k

Xref vdd 0 pd vbp vbn ptat_ref
Xosc vdd 0 pd vbp vbn clk relax_osc
* fire held low, so edge stays high as between pulses
Xchain vdd 0 pd clk 0 rose fell frame edge edge_chain
Cframe frame 0 1p

* start in power-down with the Schmitt output low, C_t empty and the oscillator held
.ic v(xosc.so)=0 v(xosc.ct)=0 v(xosc.delay)={vdd}

.control
set num_threads=1
save v(vdd) v(clk) v(xosc.ct)

* run long enough for four rising clk edges at 0.65 MHz
* A 5 ns cap on the step, against 2 ns, moved the rate at slow_cold, -40 C, 1.08 V from 0.769336
* to 0.769676 MHz and V_H and V_L by under 0.1 mV, at 5.8 s of CPU against 8.2 s; 10 ns moved it 0.15 %.
tran 2n 7.5u 0 5n

* find four rising clk edges
let half = 0.5*v(vdd)[0]
meas tran t1 when v(clk)=half rise=1
meas tran t2 when v(clk)=half rise=2
meas tran t3 when v(clk)=half rise=3
meas tran t4 when v(clk)=half rise=4

* average periods 2 and 3
let rate_mhz = 2e-6/(t4-t2)
meas tran vh_v max v(xosc.ct) from=t2 to=t4
meas tran vl_v min v(xosc.ct) from=t2 to=t4

echo "rate_mhz = $&rate_mhz"
echo "vh_v = $&vh_v"
echo "vl_v = $&vl_v"

* report the run's time for the bench cost table
rusage totalcputime
.endc
.end
