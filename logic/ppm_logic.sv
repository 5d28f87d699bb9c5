// Pulse-position select

module ppm_logic (
    input  logic pd,
    input  logic data,
    input  logic rose,
    input  logic fell,
    output logic fire
);

  logic master_q, bit_q;

  // The register is a latch pair rather than a flip-flop. The kit's latches
  // hold their state in a full clocked-inverter loop, which the transistor
  // runs need while fell is low for nearly the whole frame.

  // master follows data while fell is high
  always_latch begin
    if (pd) master_q = 1'b0;
    else if (fell) master_q = data;
  end

  // slave takes the master as fell ends
  always_latch begin
    if (pd) bit_q = 1'b0;
    else if (!fell) bit_q = master_q;
  end

  // pass rose for a 0, fell for a 1
  assign fire = (rose & ~bit_q) | (fell & bit_q);

endmodule
