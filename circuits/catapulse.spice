* Catapulse transmitter
.include pd_receiver.spice
.include ptat_ref.spice
.include relax_osc.spice
.include edge_chain.spice
.include ../build/logic/ppm_logic.spice
.include pulse_core.spice

.subckt catapulse vdd vss pd data frame out
xrx vdd vss pd vbn pdi clr pd_receiver
xref vdd vss pdi vbp vbn ptat_ref
xosc vdd vss pdi vbp vbn clk relax_osc
xchain vdd vss pdi clk fire rose fell frame edge edge_chain
xlogic vdd vss clr data rose fell fire ppm_logic
xcore vdd vss pdi vbp edge out pulse_core
.ends catapulse
