// Pulse-position testbench
`timescale 1ps / 1fs

module ppm_bench #(
    parameter real W_SHOT = 10.0e-9
);

  localparam real PS = 1.0e12;
  localparam real T_ENABLE = 100.0e-9;
  localparam real HOST_DELAY = 5.0e-9;
  localparam real WINDOW = 30.0e-9;
  localparam real T_SLEEP = 1.0e-6;
  localparam real T_LIMIT = 500.0e-6;
  localparam int FRAMES_BEFORE = 72;
  localparam int FRAMES_AFTER = 24;

  logic pd, data;
  logic clk, frame, rose, fell, charging;
  real v_ct, q_vdd, pulse_t0, pulse_amplitude;
  int pulses;

  catapulse_model #(
      .W_SHOT(W_SHOT)
  ) dut (
      .pd(pd), .data(data), .clk(clk), .frame(frame), .rose(rose), .fell(fell),
      .charging(charging), .v_ct(v_ct), .q_vdd(q_vdd), .pulses(pulses), .pulse_t0(pulse_t0),
      .pulse_amplitude(pulse_amplitude)
  );

  function automatic real now();
    return $realtime / PS;
  endfunction

  // host: x^16 + x^14 + x^13 + x^11 + 1, fixed seed
  logic [15:0] lfsr = 16'hace1;
  logic hold_high = 1'b0;
  int frames = 0;

  always @(posedge frame) begin
    frames += 1;
    #(HOST_DELAY * PS);
    data = hold_high | lfsr[0];
    lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
  end

  // checker state
  real sent[$];
  real rise_time, fall_time;
  logic open = 1'b0;
  logic fall_seen = 1'b0;
  logic first = 1'b1;
  logic steer, previous;
  int checked = 0;
  int failures = 0;
  int pairs[4] = '{0, 0, 0, 0};

  task automatic fail(input string text);
    failures += 1;
    $display("ppm_bench: %0.3f us: %s", now() * 1.0e6, text);
  endtask

  // book every pulse
  always @(pulses) begin
    sent.push_back(now());
    if (pd) fail("pulse while pd is high");
  end

  // check the open frame, which ends now
  task automatic close_frame();
    real when;
    int in_frame = 0;
    int stray = 0;
    while (sent.size() > 0 && sent[0] < now()) begin
      if (sent[0] < rise_time) begin
        stray += 1;
      end else begin
        in_frame += 1;
        when = sent[0];
      end
      void'(sent.pop_front());
    end
    checked += 1;
    if (stray > 0) fail($sformatf("%0d pulses outside every frame", stray));
    if (in_frame != 1) begin
      fail($sformatf("frame %0d holds %0d pulses", checked, in_frame));
    end else if (!steer && (when > rise_time + WINDOW)) begin
      fail($sformatf("frame %0d, bit 0: pulse %0.1f ns after the rising edge", checked,
                     (when - rise_time) * 1.0e9));
    end else if (steer && !fall_seen) begin
      fail($sformatf("frame %0d, bit 1: pulse before the falling edge", checked));
    end else if (steer && (when < fall_time || when > fall_time + WINDOW)) begin
      fail($sformatf("frame %0d, bit 1: pulse %0.1f ns from the falling edge", checked,
                     (when - fall_time) * 1.0e9));
    end
    if (!first) pairs[{previous, steer}] += 1;
    open = 1'b0;
  endtask

  // open a frame at each rising edge
  // data still holds the previous frame's bit here, since the host changes it later.
  always @(posedge frame) begin
    if (open) begin
      close_frame();
      first = 1'b0;
    end
    previous = steer;
    steer = first ? 1'b0 : data;
    rise_time = now();
    fall_seen = 1'b0;
    open = 1'b1;
  end

  always @(negedge frame) begin
    if (!pd) begin
      fall_time = now();
      fall_seen = 1'b1;
    end
  end

  // end the episode at power-down
  always @(posedge pd) begin
    if (open && fall_seen) close_frame();
    open = 1'b0;
    first = 1'b1;
  end

  // stop a run that hangs
  initial begin
    #(T_LIMIT * PS);
    $fatal(1, "ppm_bench: %0d frames after %g s", frames, T_LIMIT);
  end

  // power up asleep, then send random data
  // pd and data start unknown and are driven at time 0, so that the clear sees an edge.
  initial begin
    pd = 1'b1;
    data = 1'b0;
    #(T_ENABLE * PS) pd = 1'b0;

    // power down in a frame whose bit is 1
    wait (frames == FRAMES_BEFORE);
    hold_high = 1'b1;
    wait (frames == FRAMES_BEFORE + 2);
    @(negedge frame);
    #((W_SHOT + 50.0e-9) * PS);
    if (steer !== 1'b1) fail("pd rises in a frame whose bit is not 1");
    pd = 1'b1;
    #(T_SLEEP * PS) pd = 1'b0;

    // keep data high so that a bit left set moves the first pulse
    wait (frames == FRAMES_BEFORE + 3);
    @(negedge frame);
    #((W_SHOT + 50.0e-9) * PS) hold_high = 1'b0;
    wait (frames == FRAMES_BEFORE + 2 + FRAMES_AFTER + 1);
    #1;
    report();
  end

  // count what was checked
  task automatic report();
    if (sent.size() > 0 && sent[0] < rise_time) fail("pulses outside every frame at the end");
    if (checked < FRAMES_BEFORE + FRAMES_AFTER)
      fail($sformatf("only %0d frames checked", checked));
    foreach (pairs[index])
      if (pairs[index] == 0) fail($sformatf("bit pair %0d%0d never sent", index / 2, index % 2));
    $display("ppm_bench: %0d frames checked, bit pairs 00 %0d, 01 %0d, 10 %0d, 11 %0d", checked,
             pairs[0], pairs[1], pairs[2], pairs[3]);
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
