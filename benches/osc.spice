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
Xchain vdd 0 clk edge edge_chain

* start in power-down with the Schmitt output low, C_t empty and the oscillator held
.ic v(xosc.so)=0 v(xosc.ct)=0 v(xosc.delay)={vdd}

.control
set num_threads=1
save v(vdd) v(clk) v(xosc.ct)

* run long enough for four rising clk edges at 0.65 MHz
tran 2n 7.5u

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
