Catapulse power-down current of each block
.include ../circuits/catapulse.spice
.include antenna_lc.spice

* supply, one ammeter per block, enable and board network
vsupply src 0 {vdd}
rsupply src vdd 1
vref_idd vdd vdd_ref 0
vosc_idd vdd vdd_osc 0
vchain_idd vdd vdd_chain 0
vlogic_idd vdd vdd_logic 0
vrx_idd vdd vdd_rx 0
vcore_idd vdd vdd_core 0
vpd pd_source 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 2.5u 0 2.501u {vdd})
rpd pd_source pd 1k

* the macro's blocks, each from its own ammeter
vdata data_source 0 0
rdata data_source data 1k
xrx vdd_rx 0 pd vbn pdi clr pd_receiver
xref vdd_ref 0 pdi vbp vbn ptat_ref
xosc vdd_osc 0 pdi vbp vbn clk relax_osc
xchain vdd_chain 0 pdi clk fire rose fell frame edge edge_chain
xlogic vdd_logic 0 clr data rose fell fire ppm_logic
xcore vdd_core 0 pdi vbp edge out pulse_core
cframe frame 0 1p
xboard src out load antenna_lc

* start in power-down with the Schmitt output low and C_t empty
.ic v(xosc.so)=0 v(xosc.ct)=0

.control
set num_threads=1
save i(vsupply) i(vref_idd) i(vosc_idd) i(vchain_idd) i(vlogic_idd) i(vrx_idd) i(vcore_idd) v(clk) v(vdd)

* run about two pulses, then 2.5 us in power-down
tran 2p 5u 0 0.5n

* stop unless clk rose after enable
meas tran clk_max max v(clk) from=0.2u to=2.5u
if clk_max lt 0.5 * v(vdd)[0]
  echo "error: clk did not rise between enable and power-down"
  quit 1
end

* read each block's mean current over the last 1 us
meas tran total avg i(vsupply) from=4u to=5u
meas tran ref avg i(vref_idd) from=4u to=5u
meas tran osc avg i(vosc_idd) from=4u to=5u
meas tran chain avg i(vchain_idd) from=4u to=5u
meas tran core avg i(vcore_idd) from=4u to=5u
meas tran logic avg i(vlogic_idd) from=4u to=5u
meas tran rx avg i(vrx_idd) from=4u to=5u
let total_na = -total * 1e9
let ref_na = ref * 1e9
let osc_na = osc * 1e9
let chain_na = chain * 1e9
let core_na = core * 1e9
let logic_na = logic * 1e9
let rx_na = rx * 1e9
echo "total_na = $&total_na"
echo "ptat_ref_na = $&ref_na"
echo "relax_osc_na = $&osc_na"
echo "edge_chain_na = $&chain_na"
echo "pulse_core_na = $&core_na"
echo "ppm_logic_na = $&logic_na"
echo "pd_receiver_na = $&rx_na"
.endc
.end
