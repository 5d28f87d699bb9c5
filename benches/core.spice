* Core bench
.include ../circuits/ptat_ref.spice
.include ../circuits/pulse_core.spice
.include antenna_lc.spice

* supply and enable
Vsupply src 0 {vdd}
Rsupply src vdd 1
Vpd pdsource 0 0
Rpd pdsource pd 1k

* clk with the edges of relax_osc's clk node
* 0.55 ns ramps through 200 ohm give the 0.44 ns 10-90 edge that the pulse bench shows at tt.
Vclk clksource 0 pwl(0 {vdd} 0.3u {vdd} 0.30055u 0 0.6u 0 0.60055u {vdd})
Rclk clksource clk 200
Cw_clk clk 0 11f

* copy edge_chain's output stage
XMP1 edge clk vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1
XMN1 edge clk 0 0 sg13_lv_nmos w=0.75u l=0.13u ng=1
Cw_edge edge 0 5f

* core under test
xref vdd 0 pd vbp vbn ptat_ref
xcore vdd 0 pd vbp edge out pulse_core
xtank src out load antenna_lc

* guide the reference to its running state
* At -40 C the operating point of the cold HBTs can fail to converge from zero, so the
* reference and the core's bias nodes are given starting values near their running levels.
.nodeset v(vbp)={vdd-0.52} v(vbn)=0.33 v(xref.xcore.base)=0.72 v(xref.xcore.emitter)=0.043
.nodeset v(xcore.rep)=0.65 v(xcore.prebias)=0.64 v(xcore.shift)=0.2 v(xcore.vreg)=0.95

.control
set num_threads=1
save v(load) v(out)
option trtol=1

* fall at 0.3 us, rise at 0.6 us
tran 0.1n 0.61u 0 20p

* measure the pulse after the rising edge
meas tran load_max max v(load) from=0.6u to=0.61u
meas tran load_min min v(load) from=0.6u to=0.61u
let peak_mv = 1000*max(abs(load_max), abs(load_min))
print peak_mv

* report the run's time for the bench cost table
rusage totalcputime
.endc
.end
