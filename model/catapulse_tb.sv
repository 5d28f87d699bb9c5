// Catapulse model run
`timescale 1ps / 1fs

module catapulse_tb #(
    parameter real VDD = 0.0,
    parameter real C_T = 0.0,
    parameter real R_T = 0.0,
    parameter real R_P = 0.0,
    parameter real R_N = 0.0,
    parameter real R_FB = 0.0,
    parameter real V_H = 0.0,
    parameter real V_L = 0.0,
    parameter real TD_H = 0.0,
    parameter real TD_L = 0.0,
    parameter real TD_CLK = 0.0,
    parameter real PULSE_PEAK = 0.0,
    parameter real PULSE_F0 = 0.0,
    parameter real PULSE_TAU = 0.0,
    parameter real PULSE_DELAY = 0.0,
    parameter real I_REF = 0.0,
    parameter real I_CORE = 0.0,
    parameter real Q_CHAIN = 0.0,
    parameter real Q_CORE = 0.0
);

  localparam real PS = 1.0e12;
  localparam real T_ENABLE = 100.0e-9;
  localparam real HOST_DELAY = 5.0e-9;

  logic pd, clk, frame, rose, fell, charging;
  logic data = 1'b0;
  real v_ct, q_vdd, pulse_t0, pulse_amplitude;
  int pulses;

  catapulse_model #(
      .VDD(VDD), .C_T(C_T), .R_T(R_T), .R_P(R_P), .R_N(R_N), .R_FB(R_FB),
      .V_H(V_H), .V_L(V_L), .TD_H(TD_H), .TD_L(TD_L), .TD_CLK(TD_CLK),
      .PULSE_PEAK(PULSE_PEAK), .PULSE_F0(PULSE_F0), .PULSE_TAU(PULSE_TAU),
      .PULSE_DELAY(PULSE_DELAY),
      .I_REF(I_REF), .I_CORE(I_CORE), .Q_CHAIN(Q_CHAIN), .Q_CORE(Q_CORE)
  ) dut (
      .pd(pd), .data(data), .clk(clk), .frame(frame), .rose(rose), .fell(fell),
      .charging(charging), .v_ct(v_ct), .q_vdd(q_vdd),
      .pulses(pulses), .pulse_t0(pulse_t0), .pulse_amplitude(pulse_amplitude)
  );

  int count, file;
  string path, pattern;
  logic random_data = 1'b0;
  real edges[$];
  real sent[$];
  real charges[$];
  real rate, power, first_us;

  // check the parameters
  initial begin
    if (VDD <= 0.0 || C_T <= 0.0 || R_T <= 0.0 || R_P <= 0.0 || R_N <= 0.0 || R_FB <= 0.0 ||
        V_H <= 0.0 || V_L <= 0.0 || TD_H < 0.0 || TD_L < 0.0 || TD_CLK < 0.0 ||
        PULSE_PEAK <= 0.0 || PULSE_F0 <= 0.0 || PULSE_TAU <= 0.0 || PULSE_DELAY < 0.0 ||
        I_REF < 0.0 || I_CORE < 0.0 || Q_CHAIN < 0.0 || Q_CORE < 0.0)
      $fatal(1, "catapulse_tb: a parameter is missing or out of range");
    if (!$value$plusargs("pulses=%d", count) || count < 4)
      $fatal(1, "catapulse_tb: give +pulses=N with N of at least 4");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "catapulse_tb: give +out=FILE");
    if ($value$plusargs("data=%s", pattern)) begin
      if (pattern == "random") random_data = 1'b1;
      else if (pattern != "low") $fatal(1, "catapulse_tb: +data=%s is neither low nor random", pattern);
    end
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "catapulse_tb: cannot write %s", path);
  end

  // enable the transmitter
  initial begin
    pd = 1'b1;
    #(T_ENABLE * PS) pd = 1'b0;
  end

  // drive data a few ns after each frame starts
  // The LFSR is x^16 + x^14 + x^13 + x^11 + 1 from a fixed seed.
  logic [15:0] lfsr = 16'hace1;

  always @(posedge frame) begin
    if (random_data) begin
      #(HOST_DELAY * PS);
      data = lfsr[0];
      lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
    end
  end

  // time every frame
  always @(posedge frame) edges.push_back($realtime / PS);

  // log every pulse
  always @(pulses) begin
    sent.push_back($realtime / PS);
    charges.push_back(q_vdd);
    $fdisplay(file, "%0d %.15e %.9e %.9e %.9e", pulses, pulse_t0, pulse_amplitude, PULSE_F0,
              PULSE_TAU);
    if (pulses == count) report();
  end

  // report as the transistor benches do
  task automatic report();
    int last;
    last = sent.size() - 1;
    rate = 2.0 / (edges[3] - edges[1]);
    power = VDD * (I_REF + I_CORE + (charges[last] - charges[1]) / (sent[last] - sent[1]));
    first_us = (edges[0] - T_ENABLE) * 1.0e6;
    $fclose(file);
    $display("model_rate_mhz = %.6f", rate * 1.0e-6);
    $display("model_power_uw = %.4f", power * 1.0e6);
    $display("model_first_clk_us = %.4f", first_us);
    $display("model_pulses = %0d", pulses);
    $finish;
  endtask

endmodule
