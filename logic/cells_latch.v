// Latch map with clear

// The clear is inverted by a gate cell rather than by ~R, since a word-level
// inverter would pass abc unmapped. opt merges the two into one inverter.

// transparent while E is high, cleared while R is high
module \$_DLATCH_PP0_ (input E, input R, input D, output Q);
  wire reset_n;
  \$_NOT_ invert (.A(R), .Y(reset_n));
  sg13g2_dlhrq_1 _TECHMAP_REPLACE_ (
      .D(D),
      .GATE(E),
      .RESET_B(reset_n),
      .Q(Q)
  );
endmodule

// transparent while E is low, cleared while R is high
module \$_DLATCH_NP0_ (input E, input R, input D, output Q);
  wire reset_n;
  \$_NOT_ invert (.A(R), .Y(reset_n));
  sg13g2_dllrq_1 _TECHMAP_REPLACE_ (
      .D(D),
      .GATE_N(E),
      .RESET_B(reset_n),
      .Q(Q)
  );
endmodule
