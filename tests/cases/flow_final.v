module ppm_logic (data,
    fell,
    fire,
    pd,
    rose);
 input data;
 input fell;
 output fire;
 input pd;
 input rose;

 wire _0_;
 wire bit_q;
 wire net1;

 sg13g2_inv_1 _2_ (.Y(_0_),
    .A(pd));
 sg13g2_mux2_1 _3_ (.A0(rose),
    .A1(fell),
    .S(bit_q),
    .X(fire));
 sg13g2_inv_1 _4_ (.Y(net1),
    .A(fell));
 sg13g2_dfrbpq_1 \bit_q$_DFF_NP0_  (.RESET_B(_0_),
    .D(data),
    .Q(bit_q),
    .CLK(net1));
 sg13g2_antennanp ANTENNA_1 (.A(data));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
