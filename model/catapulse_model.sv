// Catapulse transmitter, real-number model
`timescale 1ps / 1fs

module catapulse_model #(
    // supply
    parameter real VDD = 1.2,

    // oscillator: C_t node, R_t, driver and feedback network
    parameter real C_T = 3.7e-12,
    parameter real R_T = 98.0e3,
    parameter real R_P = 1.0e3,
    parameter real R_N = 0.7e3,
    parameter real R_FB = 2.2e6,

    // Schmitt thresholds and delays
    parameter real V_H = 0.9,
    parameter real V_L = 0.3,
    parameter real TD_H = 20.0e-9,
    parameter real TD_L = 20.0e-9,
    parameter real TD_CLK = 5.0e-9,

    // one-shots after each clk edge
    parameter real W_SHOT = 10.0e-9,

    // pulse at the load after each rising edge of fire
    parameter real PULSE_PEAK = 0.15,
    parameter real PULSE_F0 = 6.5e9,
    parameter real PULSE_TAU = 0.2e-9,
    parameter real PULSE_DELAY = 0.3e-9,

    // supply current of the other blocks
    parameter real I_REF = 0.8e-6,
    parameter real I_CORE = 6.0e-6,
    parameter real Q_CHAIN = 1.0e-12,
    parameter real Q_CORE = 1.0e-12
) (
    input  logic pd,
    input  logic data,
    output logic clk = 1'b0,
    output logic frame,
    output logic rose = 1'b0,
    output logic fell = 1'b0,
    output logic charging,
    output real  v_ct,
    output real  q_vdd,
    output int   pulses,
    output real  pulse_t0,
    output real  pulse_amplitude
);

  localparam real PI = 3.14159265358979;
  localparam real PS = 1.0e12;

  // Thevenin equivalent of the C_t node in each half
  // Charging, the driver pulls R_t to VDD and the feedback network pulls C_t to the low Schmitt output.
  localparam real R_CHARGE = R_T + R_P;
  localparam real V_INF_CHARGE = VDD * R_FB / (R_CHARGE + R_FB);
  localparam real TAU_CHARGE = C_T * R_CHARGE * R_FB / (R_CHARGE + R_FB);

  // Discharging, R_t goes to vss and the feedback network to the high Schmitt output.
  localparam real R_DISCHARGE = R_T + R_N;
  localparam real V_INF_DISCHARGE = VDD * R_DISCHARGE / (R_DISCHARGE + R_FB);
  localparam real TAU_DISCHARGE = C_T * R_DISCHARGE * R_FB / (R_DISCHARGE + R_FB);

  // damped sinusoid whose largest excursion is PULSE_PEAK
  localparam real OMEGA = 2.0 * PI * PULSE_F0;
  localparam real T_PEAK = $atan(OMEGA * PULSE_TAU) / OMEGA;
  localparam real AMPLITUDE = PULSE_PEAK / ($exp(-T_PEAK / PULSE_TAU) * $sin(OMEGA * T_PEAK));

  // present exponential segment of the C_t node
  real v_start, t_start, v_inf, tau;

  function automatic real now();
    return $realtime / PS;
  endfunction

  function automatic real v_at(real t);
    return v_inf + (v_start - v_inf) * $exp(-(t - t_start) / tau);
  endfunction

  // time for the present segment to reach a threshold from time t
  function automatic real time_to(real threshold, real t);
    return tau * $ln((v_inf - v_at(t)) / (v_inf - threshold));
  endfunction

  // charge drawn from vdd by the present segment from t_start to t
  function automatic real segment_charge(real t);
    real elapsed, integral;
    elapsed = t - t_start;
    integral = (VDD - v_inf) * elapsed - (v_start - v_inf) * tau * (1.0 - $exp(-elapsed / tau));
    return charging ? integral / R_CHARGE : integral / R_FB;
  endfunction

  task automatic begin_segment(input logic charge, input real v);
    if (charge) begin
      v_inf = V_INF_CHARGE;
      tau = TAU_CHARGE;
    end else begin
      v_inf = V_INF_DISCHARGE;
      tau = TAU_DISCHARGE;
    end
    charging = charge;
    v_start = v;
    t_start = now();
  endtask

  // book the charge so far and restart the segment from the present point
  task automatic settle();
    q_vdd += segment_charge(now());
    v_start = v_at(now());
    t_start = now();
    v_ct = v_start;
  endtask

  logic fire;

  // pick the pulse position
  ppm_logic position (
      .pd  (pd),
      .data(data),
      .rose(rose),
      .fell(fell),
      .fire(fire)
  );

  assign frame = clk;

  // hold every block off in power-down
  initial begin
    charging = 1'b0;
    v_ct = 0.0;
    q_vdd = 0.0;
    pulses = 0;
    pulse_t0 = 0.0;
    pulse_amplitude = AMPLITUDE;
    if (V_H >= V_INF_CHARGE || V_L <= V_INF_DISCHARGE || V_L >= V_H)
      $fatal(1, "catapulse_model: thresholds %g and %g are not inside the ramps from %g to %g",
             V_L, V_H, V_INF_DISCHARGE, V_INF_CHARGE);
    if (W_SHOT <= 0.0) $fatal(1, "catapulse_model: W_SHOT of %g s is not positive", W_SHOT);
  end

  // run the oscillator from an empty C_t
  always @(negedge pd) begin : oscillate
    begin_segment(1'b1, 0.0);
    forever begin
      // ramp up to V_H, then flip the driver after the Schmitt delay
      #(time_to(V_H, now()) * PS);
      fork
        #(TD_CLK * PS) clk = 1'b1;
      join_none
      #(TD_H * PS);
      settle();
      begin_segment(1'b0, v_ct);

      // ramp down to V_L, then flip it back
      #(time_to(V_L, now()) * PS);
      fork
        #(TD_CLK * PS) clk = 1'b0;
      join_none
      #(TD_L * PS);
      settle();
      begin_segment(1'b1, v_ct);
    end
  end

  // empty C_t in power-down
  always @(posedge pd) begin
    disable oscillate;
    if (t_start > 0.0) settle();
    v_ct = 0.0;
    clk = 1'b0;
    charging = 1'b0;
  end

  // fire the one-shots
  always @(posedge clk) begin
    rose = 1'b1;
    #(W_SHOT * PS) rose = 1'b0;
  end

  always @(negedge clk) begin
    fell = 1'b1;
    #(W_SHOT * PS) fell = 1'b0;
  end

  // start one pulse
  always @(posedge fire) begin
    settle();
    q_vdd += Q_CHAIN + Q_CORE;
    pulse_t0 = now() + PULSE_DELAY;
    pulses += 1;
  end

endmodule
