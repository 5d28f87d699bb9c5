* Library name: sg13g2_stdcell
* Cell name: sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
* Cell name: sg13g2_mux2_1, pins on a continuation line
.subckt sg13g2_mux2_1 X A0
+ A1 S VDD VSS
XN5 X net6 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP5 X net6 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN20 Q net2 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
.subckt sg13g2_antennanp A VDD VSS
XD1 VSS A dantenna l=780n w=780n m=1
XD0 A VDD dpantenna l=1.34u w=1.05u m=1
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
