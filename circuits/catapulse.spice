* Catapulse transmitter
.include ptat_ref.spice
.include relax_osc.spice
.include edge_chain.spice
.include pulse_core.spice

.subckt catapulse vdd vss pd out
xref vdd vss pd vbp vbn ptat_ref
xosc vdd vss pd vbp vbn clk relax_osc
xchain vdd vss clk edge edge_chain
xcore vdd vss pd vbp edge out pulse_core
.ends catapulse
