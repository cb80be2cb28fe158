// Calibration controller reset test

`timescale 1ns/1ps

module arnica_cal_reset;

  localparam int      AMPS        = 8;
  localparam int      OUTPUTS     = 5 * AMPS + 2;
  localparam realtime PERIOD      = 10.0;
  localparam int      RESET_FALLS = 4;
  localparam int      WATCH_FALLS = 12;

  logic              clk;
  logic              rst_n;
  logic [AMPS-1:0]   q;
  logic [5*AMPS-1:0] trim;
  logic              cal;
  logic              ready;
  logic              running = 1'b0;

  arnica_cal #(.AMPS(AMPS)) controller (
    .clk   (clk),
    .rst_n (rst_n),
    .q     (q),
    .trim  (trim),
    .cal   (cal),
    .ready (ready)
  );

  always #(PERIOD / 2) if (running) clk = ~clk;

  // Unknown output bits
  logic [OUTPUTS-1:0] unknown = '0;
  int                 samples = 0;

  task automatic sample(string label);
    logic [OUTPUTS-1:0] outputs;
    int                 count;

    outputs = {ready, cal, trim};
    count = 0;
    for (int index = 0; index < OUTPUTS; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
        unknown[index] = 1'b1;
        count++;
      end
    samples++;
    $display("%0.1f ns, %s: ready %b cal %b trim %h, %0d unknown", $realtime, label, ready, cal,
             trim, count);
  endtask

  initial begin
    // Leave every input unknown
    clk = 1'bx;
    rst_n = 1'bx;
    q = 'x;
    #(2 * PERIOD);

    // Assert reset with the clock and decisions still unknown
    $display("reset asserted with CLK and Q unknown");
    rst_n = 1'b0;
    #PERIOD;

    // Start the clock under reset, with Q still unknown
    clk = 1'b1;
    running = 1'b1;
    repeat (RESET_FALLS) @(negedge clk);
    #2.0;
    sample("end of reset");

    // Release reset, then give the amplifiers known decisions after one fall
    rst_n = 1'b1;
    @(negedge clk);
    #2.0;
    sample("first fall after release");
    q = 8'b1011_0010;
    for (int fall = 2; fall <= WATCH_FALLS; fall++) begin
      @(negedge clk);
      #2.0;
      sample($sformatf("fall %0d after release", fall));
    end

    if (ready !== 1'b1) $display("READY is %b after %0d falls", ready, WATCH_FALLS);
    $display("%0d samples over %0d output bits", samples, OUTPUTS);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  // Stop a hung run without a figure
  initial begin
    #10us;
    $display("reset test timed out");
    $fatal(1);
  end

endmodule
