// ppm_logic power-up test
`timescale 1ns / 1ps

module ppm_reset;

  logic pd, data, rose, fell;
  logic fire;
  int unknown = 0;
  int checks = 0;

  ppm_logic dut (
      .pd  (pd),
      .data(data),
      .rose(rose),
      .fell(fell),
      .fire(fire)
  );

  // count unknown outputs a little after each step
  task automatic check(input string step);
    #1;
    checks += 2;
    if ($isunknown(fire)) begin
      unknown += 1;
      $display("ppm_reset: fire is %b %s", fire, step);
    end
    if ($isunknown(dut.bit_q)) begin
      unknown += 1;
      $display("ppm_reset: the register is %b %s", dut.bit_q, step);
    end
  endtask

  task automatic pulse_rose();
    #5 rose = 1'b1;
    #10 rose = 1'b0;
  endtask

  task automatic pulse_fell();
    #5 fell = 1'b1;
    #10 fell = 1'b0;
  endtask

  initial begin
    // start from an unknown register
    #10;
    $display("ppm_reset: register %b and fire %b at power-up", dut.bit_q, fire);

    // assert pd with the one-shots low and data still unknown
    rose = 1'b0;
    fell = 1'b0;
    pd = 1'b1;
    check("with pd high");

    // a fell pulse in power-down must leave the register clear
    data = 1'b1;
    pulse_fell();
    check("after a fell pulse with pd high");
    fell = 1'bx;
    #5 fell = 1'b0;
    check("after fell was unknown with pd high");

    // release pd and walk every input
    pd = 1'b0;
    check("after pd fell");
    repeat (2) begin
      for (int value = 0; value < 2; value += 1) begin
        data = value[0];
        check($sformatf("with data %0d", value));
        pulse_rose();
        check($sformatf("after rose with data %0d", value));
        #5 rose = 1'b1;
        check($sformatf("with rose high and data %0d", value));
        rose = 1'b0;
        pulse_fell();
        check($sformatf("after fell with data %0d", value));
        #5 fell = 1'b1;
        check($sformatf("with fell high and data %0d", value));
        fell = 1'b0;
        check($sformatf("after fell with data %0d", value));
      end
    end

    $display("ppm_reset: %0d outputs checked", checks);
    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end

endmodule
