// Pulse-position select

module ppm_logic (
    input  logic pd,
    input  logic data,
    input  logic rose,
    input  logic fell,
    output logic fire
);

  logic bit_q;

  // take data as fell ends, clear in power-down
  always_ff @(negedge fell or posedge pd) begin
    if (pd) bit_q <= 1'b0;
    else bit_q <= data;
  end

  // pass rose for a 0, fell for a 1
  assign fire = (rose & ~bit_q) | (fell & bit_q);

endmodule
