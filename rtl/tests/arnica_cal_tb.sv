// Calibration controller testbench

`timescale 1ns/1ps

module arnica_cal_tb;

  localparam int          AMPS         = 8;
  localparam realtime     PERIOD       = 10.0;
  localparam realtime     TRIM_DELAY   = 1.0;
  localparam realtime     DECIDE_DELAY = 0.6;
  localparam realtime     SETTLE       = 0.1;
  localparam int          READY_FALLS  = 8;
  localparam int          SIGN_FALL    = READY_FALLS - 5;
  localparam real         NOISE_BAND   = 0.3;
  localparam int unsigned SEED         = 32'h2f6e_91c5;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic [AMPS-1:0]   q = '0;
  logic [5*AMPS-1:0] trim;
  logic              cal;
  logic              ready;

  arnica_cal #(.AMPS(AMPS)) controller (
    .clk   (clk),
    .rst_n (rst_n),
    .q     (q),
    .trim  (trim),
    .cal   (cal),
    .ready (ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Amplifier model
  // The code and TH reach the trim gates TRIM_DELAY after they leave the
  // controller, and each amplifier decides DECIDE_DELAY after CLK rises.
  logic [5*AMPS-1:0] trim_at_gates = '0;
  logic              half_step = 1'b0;
  real               offset [AMPS];
  bit                noisy [AMPS];
  logic [4:0]        decided_code [AMPS];
  int unsigned       random_state = SEED;
  int                flips = 0;

  always @(trim)  trim_at_gates <= #TRIM_DELAY trim;
  always @(ready) half_step     <= #TRIM_DELAY ready;

  function automatic real position(logic [4:0] code, logic half);
    real magnitude;
    magnitude = real'(code[3:0]) + (half ? 0.5 : 0.0);
    return code[4] ? magnitude : -magnitude;
  endfunction

  function automatic bit random_bit();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return random_state[16];
  endfunction

  always @(posedge clk) begin
    real margin;
    #DECIDE_DELAY;
    for (int amp = 0; amp < AMPS; amp++) begin
      decided_code[amp] = trim_at_gates[5*amp +: 5];
      margin = offset[amp] - position(decided_code[amp], half_step);

      // Let a noisy amplifier near its threshold decide at random
      if (noisy[amp] && margin < NOISE_BAND && margin > -NOISE_BAND) begin
        q[amp] = random_bit();
        if (q[amp] != (margin > 0.0)) flips++;
      end else begin
        q[amp] = margin > 0.0;
      end
    end
  end

  // Failure count
  int failures = 0;
  int searches = 0;

  // Print the first failures in full and count the rest
  function automatic void fail(string message);
    failures++;
    if (failures <= 50) $display("FAIL at %0.2f ns: %s", $realtime, message);
    if (failures == 50) $display("further failures are counted only");
  endfunction

  function automatic string code_text(logic [4:0] code);
    return $sformatf("%s%0d", code[4] ? "+" : "-", code[3:0]);
  endfunction

  // Edge watch
  // Codes and READY may move only at a falling edge. CAL may also rise at
  // reset assertion, because it is cleared asynchronously.
  realtime last_fall = -1.0;
  realtime last_assertion = -1.0;

  always @(negedge clk)   last_fall = $realtime;
  always @(negedge rst_n) last_assertion = $realtime;

  always @(trim)
    if ($realtime > 0 && $realtime != last_fall) fail("a code moved away from a falling edge");

  always @(ready)
    if ($realtime > 0 && $realtime != last_fall) fail("READY moved away from a falling edge");

  always @(cal)
    if ($realtime > 0 && $realtime != last_fall && !(cal && $realtime == last_assertion))
      fail($sformatf("CAL went %0d away from a falling edge", cal));

  // Hold CAL and READY to reset at every falling edge
  always @(negedge clk) begin
    logic reset_at_fall;
    reset_at_fall = !rst_n;
    #SETTLE;
    if (reset_at_fall && ready) fail("READY high after a falling edge in reset");
    if (!rst_n && !cal) fail("CAL low in reset");
    if (!ready && !cal) fail("CAL low before READY");
    if (ready && cal && rst_n) fail("CAL high with READY out of reset");
  end

  // Ideal search result
  // The amplifier decides 1 while the offset exceeds the trim position, so the
  // sign is 1 for a positive offset, and the magnitude is the largest that
  // leaves the decision as at code 0.
  function automatic logic [4:0] ideal_code(real value);
    for (int magnitude = 15; magnitude > 0; magnitude--) begin
      if (value > 0.0 && value - magnitude > 0.0) return {1'b1, 4'(magnitude)};
      if (value <= 0.0 && value + magnitude <= 0.0) return {1'b0, 4'(magnitude)};
    end
    return {value > 0.0, 4'd0};
  endfunction

  // Reset pulse
  // Assert reset at a phase after a falling edge and check that CAL rises at
  // once, before any edge.
  task automatic pulse_reset(realtime width, realtime phase);
    @(negedge clk);
    #phase;
    rst_n = 1'b0;
    #0.01;
    if (!cal) fail("CAL did not rise at reset assertion");
    #(width - 0.01);
    rst_n = 1'b1;
  endtask

  // Replay of the search
  // Follow the falling edges after reset release, replay each decision that
  // the controller samples, and check every trial code at the gates, READY
  // at exactly READY_FALLS and the final codes. A positive abort_after stops
  // after that many falls, for a reset in the middle of the search.
  logic [4:0] replayed [AMPS];

  task automatic follow_search(string label, int abort_after);
    logic [AMPS-1:0] sign;
    logic [3:0]      magnitude [AMPS];
    logic [AMPS-1:0] sampled;
    logic [4:0]      seen [AMPS];
    int              bit_index;
    int              last;

    last = abort_after > 0 ? abort_after : READY_FALLS + 1;
    for (int fall = 1; fall <= last; fall++) begin
      @(negedge clk);
      sampled = q;
      seen = decided_code;
      #SETTLE;

      if (ready != (fall >= READY_FALLS))
        fail($sformatf("%s: READY is %0d after fall %0d of the search, expected high from fall %0d",
                       label, ready, fall, READY_FALLS));

      // Take the sign at code 0
      if (fall == SIGN_FALL) begin
        sign = sampled;
        for (int amp = 0; amp < AMPS; amp++) begin
          if (seen[amp] != 5'b00000)
            fail($sformatf("%s: amplifier %0d took its sign decision at %s instead of code 0",
                           label, amp, code_text(seen[amp])));
          magnitude[amp] = 4'b1000;
        end
      end

      // Keep each trial bit while the decision matches the sign
      if (fall > SIGN_FALL && fall <= SIGN_FALL + 4) begin
        bit_index = SIGN_FALL + 4 - fall;
        for (int amp = 0; amp < AMPS; amp++) begin
          if (seen[amp] != {sign[amp], magnitude[amp]})
            fail($sformatf("%s: amplifier %0d decided bit %0d at %s instead of %s", label, amp,
                           bit_index, code_text(seen[amp]), code_text({sign[amp], magnitude[amp]})));
          if (sampled[amp] != sign[amp]) magnitude[amp][bit_index] = 1'b0;
          if (bit_index > 0) magnitude[amp][bit_index - 1] = 1'b1;
        end
      end
    end

    if (abort_after > 0) return;

    // Compare the codes with the replay
    searches++;
    for (int amp = 0; amp < AMPS; amp++) begin
      replayed[amp] = {sign[amp], magnitude[amp]};
      if (trim[5*amp +: 5] != replayed[amp])
        fail($sformatf("%s: amplifier %0d holds %s, its decisions give %s", label, amp,
                       code_text(trim[5*amp +: 5]), code_text(replayed[amp])));
    end
  endtask

  // Ideal check
  // Compare each code with the ideal result, and the position with TH high
  // with the offset, which it must leave within half a step inside the range.
  logic [31:0] reached_sign_magnitude = '0;

  task automatic check_ideal(string label);
    logic [4:0] code;
    real        residual;

    for (int amp = 0; amp < AMPS; amp++) begin
      code = trim[5*amp +: 5];
      reached_sign_magnitude[code] = 1'b1;
      if (code != ideal_code(offset[amp]))
        fail($sformatf("%s: amplifier %0d with offset %0.2f steps reached %s, ideal %s", label, amp,
                       offset[amp], code_text(code), code_text(ideal_code(offset[amp]))));
      residual = offset[amp] - position(code, 1'b1);
      if (offset[amp] <= 16.0 && offset[amp] >= -16.0 && (residual > 0.5 || residual < -0.5))
        fail($sformatf("%s: amplifier %0d with offset %0.2f steps is left %0.2f steps off", label,
                       amp, offset[amp], residual));
    end
  endtask

  // Hold after READY
  // Move every offset and check that the gated codes and READY stay put.
  task automatic hold_codes(string label, int cycles);
    logic [5*AMPS-1:0] held;

    held = trim;
    for (int amp = 0; amp < AMPS; amp++) offset[amp] = -offset[amp] + 0.75;
    repeat (cycles) begin
      @(negedge clk);
      #SETTLE;
      if (trim != held) fail($sformatf("%s: codes moved after READY", label));
      if (!ready) fail($sformatf("%s: READY fell without reset", label));
    end
  endtask

  task automatic set_offsets(real first, real step);
    for (int amp = 0; amp < AMPS; amp++) begin
      offset[amp] = first + amp * step;
      noisy[amp] = 1'b0;
    end
  endtask

  // Test sequence
  real     values [$];
  realtime phase;
  int      earlier_failures;
  int      runs;

  initial begin
    for (int amp = 0; amp < AMPS; amp++) begin
      offset[amp] = 0.0;
      noisy[amp] = 1'b0;
      decided_code[amp] = '0;
    end

    // Release the start-up reset
    $display("start-up: reset from time 0, released 2 ns after the third falling edge");
    set_offsets(-3.5, 1.0);
    repeat (3) @(negedge clk);
    #2.0;
    rst_n = 1'b1;
    follow_search("start-up", 0);
    check_ideal("start-up");

    // Sweep every sign and magnitude
    earlier_failures = failures;
    for (int step = -64; step <= 64; step++) values.push_back(step * 0.25);
    runs = 0;
    for (int first = 0; first < values.size(); first += AMPS) begin
      for (int amp = 0; amp < AMPS; amp++) begin
        offset[(amp + runs) % AMPS] = values[(first + amp) % values.size()];
        noisy[amp] = 1'b0;
      end
      phase = runs % 2 == 0 ? 2.0 : 7.0;
      pulse_reset(2 * PERIOD, phase);
      follow_search("sweep", 0);
      check_ideal("sweep");
      runs++;
    end
    for (int code = 0; code < 32; code++)
      if (!reached_sign_magnitude[code])
        fail($sformatf("sweep: code %s never reached", code_text(5'(code))));
    $display("sweep: %0d searches over offsets of -16 to +16 steps in quarter steps, %0d failures",
             runs, failures - earlier_failures);

    // Reach both ends of the range and beyond
    earlier_failures = failures;
    values = '{15.0, 15.25, 15.5, 16.0, 17.0, 40.0, 14.75, 14.0,
               -15.0, -15.25, -15.5, -16.0, -17.0, -40.0, -14.75, -14.0};
    for (int first = 0; first < values.size(); first += AMPS) begin
      for (int amp = 0; amp < AMPS; amp++) begin
        offset[amp] = values[first + amp];
        noisy[amp] = 1'b0;
      end
      pulse_reset(2 * PERIOD, 2.0);
      follow_search("range ends", 0);
      check_ideal("range ends");
    end
    if (!reached_sign_magnitude[5'b11111] || !reached_sign_magnitude[5'b01111])
      fail("range ends: +15 or -15 not reached");
    $display("range ends: offsets of 14 to 40 steps of both signs, %0d failures", failures - earlier_failures);

    // Flip decisions near threshold
    // Each amplifier sits near a trial position and decides at random within
    // NOISE_BAND of it, so the replay and not the ideal code is the reference.
    earlier_failures = failures;
    values = '{0.05, -0.05, 8.1, -8.0, 4.2, 1.0, 12.1, -2.9};
    for (int run = 0; run < 24; run++) begin
      for (int amp = 0; amp < AMPS; amp++) begin
        offset[amp] = values[amp];
        noisy[amp] = 1'b1;
      end
      pulse_reset((1 + run % 3) * PERIOD, run % 2 == 0 ? 2.0 : 7.0);
      follow_search("flips", 0);
      for (int amp = 0; amp < AMPS; amp++)
        if (offset[amp] - position(trim[5*amp +: 5], 1'b1) > 0.5 + NOISE_BAND
            || offset[amp] - position(trim[5*amp +: 5], 1'b1) < -0.5 - NOISE_BAND)
          fail($sformatf("flips: amplifier %0d with offset %0.2f steps reached %s", amp,
                         offset[amp], code_text(trim[5*amp +: 5])));
    end
    if (flips == 0) fail("flips: no decision flipped, so the case did not run");
    $display("flips: 24 searches, %0d decisions turned by the noise, %0d failures", flips,
             failures - earlier_failures);
    for (int amp = 0; amp < AMPS; amp++) noisy[amp] = 1'b0;

    // Reset in the middle of the search
    // Abort after each falling edge of the search, change the offsets under
    // reset, and check the rerun against the new offsets.
    earlier_failures = failures;
    runs = 0;
    for (int abort_after = 1; abort_after < READY_FALLS; abort_after++) begin
      for (int phase_index = 0; phase_index < 2; phase_index++) begin
        phase = phase_index == 0 ? 2.0 : 7.0;
        set_offsets(-6.75 + abort_after, 1.5);
        pulse_reset(2 * PERIOD, phase);
        follow_search("reset in search", abort_after);
        set_offsets(9.25 - abort_after, -2.5);
        pulse_reset(3 * PERIOD, phase);
        follow_search("reset in search", 0);
        check_ideal("reset in search");
        runs++;
      end
    end
    $display("reset in search: %0d aborts, one after each falling edge in both clock phases, %0d failures",
             runs, failures - earlier_failures);

    // Reset after READY
    // The search registers are gated by then, so check that a reset of one or
    // five cycles, or shorter than a cycle, still reruns the whole search.
    earlier_failures = failures;
    runs = 0;
    for (int width_index = 0; width_index < 3; width_index++) begin
      for (int phase_index = 0; phase_index < 2; phase_index++) begin
        realtime width;
        string   label;

        width = width_index == 0 ? PERIOD : width_index == 1 ? 5 * PERIOD : 2.0;
        phase = phase_index == 0 ? 2.0 : 6.0;
        label = $sformatf("reset after READY, %0.0f ns at %0.0f ns after a fall", width, phase);
        set_offsets(-5.25 + 2 * runs, 1.25);
        pulse_reset(2 * PERIOD, 2.0);
        follow_search(label, 0);
        check_ideal(label);
        hold_codes(label, 5);
        pulse_reset(width, phase);
        follow_search(label, 0);
        check_ideal(label);
        runs++;
      end
    end
    $display("reset after READY: %0d resets of 1 cycle, 5 cycles and 2 ns in both clock phases, %0d failures",
             runs, failures - earlier_failures);

    $display("%0d searches followed", searches);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a hung run without a figure
  initial begin
    #1ms;
    $display("testbench timed out");
    $fatal(1);
  end

endmodule
