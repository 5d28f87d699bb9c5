* Pulse bench
.include ../circuits/ptat_ref.spice
.include ../circuits/relax_osc.spice
.include ../circuits/edge_chain.spice
.include ../circuits/pulse_core.spice
.include antenna_lc.spice

* supply and enable
Vsupply src 0 {vdd}
Rsupply src vdd 1
Vpd pdsource 0 0
Rpd pdsource pd 1k

* transmitter blocks
xref vdd 0 pd vbp vbn ptat_ref
xosc vdd 0 pd vbp vbn clk relax_osc
* A wire from rose to fire stands in for ppm_logic with its bit at 0, whose mux passes rose.
xchain vdd 0 pd clk rose rose fell frame edge edge_chain
cframe frame 0 1p
xcore vdd 0 pd vbp edge collector pulse_core
Vcollector out collector 0
xtank src out load antenna_lc

* guide the reference to its running state
* At -40 C the operating point of the cold HBTs can fail to converge from zero, so the
* reference and the core's bias nodes are given starting values near their running levels.
.nodeset v(vbp)={vdd-0.52} v(vbn)=0.33 v(xref.xcore.base)=0.72 v(xref.xcore.emitter)=0.043
.nodeset v(xcore.rep)=0.65 v(xcore.prebias)=0.64 v(xcore.shift)=0.2 v(xcore.vreg)=0.95

* start in the discharge half
* C_t sits at 0.3 vdd, just above V_L, with the Schmitt output high, so the falling clk edge comes first.
* The oscillator starts released, with its delay node empty.
.ic v(xosc.ct)={0.3*vdd} v(xosc.so)={vdd} v(xosc.xs.y)=0 v(xosc.sob)=0 v(xosc.sof)={vdd} v(xosc.drv)=0 v(clk)={vdd}
.ic v(xosc.delay)=0 v(xosc.delay_b)={vdd} v(xosc.hold)=0

.control
set num_threads=1
save v(load) v(clk) v(out) v(vdd) v(xcore.base) v(xcore.emitter) v(xcore.vreg) v(xcore.rep)
save i(vcollector) @q.xcore.xqc.qnpn13g2[ic]

* resolve the ringing
* A tighter truncation limit moves FWHM by 4 ps and costs a few CPU seconds.
option trtol=1

* run through both edges
* The step control refines the step at each edge and through the ringing. A 1 ns cap on the
* step moved the weakest peak by 0.2 mV against the 0.2 ns print step, at about half the CPU time.
tran 0.2n 1.1u 0 1n

* check the collector
meas tran vc_max_v max v(out)

* check the impulse stage against the model's stated range
* The four XQ1 devices are parallel, so the extracted netlist renumbers them and no device
* name reaches them. Their summed collector current is read at the core's out port, which
* also carries the out node's own capacitance.
meas tran ic_peak max i(vcollector)
let ic_peak_ma = 1000*ic_peak
let vbe = v(xcore.base) - v(xcore.emitter)
meas tran vbe_peak_v max vbe
print ic_peak_ma

* check the clamp while it conducts
* Its vce counts only where it carries more than 1 uA, so a clamp that never conducts reads 0.
let clamp_on = @q.xcore.xqc.qnpn13g2[ic] gt 1u
let clamp_vce = clamp_on * (v(xcore.vreg) - v(xcore.base))
meas tran clamp_vce_v max clamp_vce

* check the replica mirror's headroom before the edges
let headroom = v(vdd) - v(xcore.rep)
meas tran mirror_headroom_v find headroom at=0.1u

* write the waveforms
set wr_singlescale
set wr_vecnames
wrdata pulse_run.txt v(load) v(clk)

* report the run's time for the bench cost table
rusage totalcputime
.endc
.end
