* Edge chain

.subckt edge_chain vdd vss clk edge
* sharpen clk
* One stage only, so that with the three core stages a rising clk gives a rising drive edge.
XMP1 edge clk vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 $ fan-out 1 on the clk buffer, 39 ps tplh at fan-out 3; one third of the first core stage
XMN1 edge clk vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ one third of XMP1 for a mid-rail trip

* add wire load
Cw_edge edge vss 5f $ 20 um of route
.ends edge_chain
