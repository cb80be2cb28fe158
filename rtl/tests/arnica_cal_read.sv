// Calibration controller read-phase activity

`timescale 1ns/1ps

module arnica_cal_read;

  localparam int      AMPS        = 8;
  localparam realtime PERIOD      = 10.0;
  localparam realtime ACCESS      = 2.0;
  localparam int      RESET_FALLS = 4;
  localparam int      CAL_FALLS   = 20;
  localparam int      SETTLE      = 2;
  localparam int      READ_CYCLES = 200;
  localparam logic [AMPS-1:0] DECISIONS = 8'b1011_0010;

  logic              clk = 1'b1;
  logic              rst_n = 1'b0;
  logic [AMPS-1:0]   q = '0;
  logic [5*AMPS-1:0] trim;
  logic              cal;
  logic              ready;
  logic              reading = 1'b0;

  arnica_cal controller (
    .clk   (clk),
    .rst_n (rst_n),
    .q     (q),
    .trim  (trim),
    .cal   (cal),
    .ready (ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Invert every decision each read, as alternate reads of opposite words do
  always @(posedge clk) if (reading) q <= #(ACCESS) ~q;

  // Count output changes in the read phase
  int changes = 0;
  always @(trim or cal or ready) if (reading) changes++;

  logic [5*AMPS-1:0] expected;
  string             vcd;
  int                falls;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) begin
      $display("no +vcd=FILE given");
      $fatal(1);
    end

    // Hold reset for a few falls
    $display("reset asserted");
    repeat (RESET_FALLS) @(negedge clk);
    #ACCESS;
    rst_n = 1'b1;
    q = DECISIONS;

    // Run the search to READY with steady decisions
    falls = 0;
    while (ready !== 1'b1 && falls < CAL_FALLS) begin
      @(negedge clk);
      falls++;
    end
    if (ready !== 1'b1) begin
      $display("READY is %b after %0d falls", ready, falls);
      $fatal(1);
    end
    $display("%0.1f ns: READY after %0d falls, trim %h", $realtime, falls, trim);

    // Check the codes that steady decisions give: the sign, and every magnitude bit kept
    for (int amp = 0; amp < AMPS; amp++) expected[5*amp +: 5] = {DECISIONS[amp], 4'b1111};
    if (trim !== expected || cal !== 1'b0) begin
      $display("trim %h cal %b, expected trim %h cal 0", trim, cal, expected);
      $fatal(1);
    end

    // Dump the read phase only, from a rising edge over whole cycles
    repeat (SETTLE) @(negedge clk);
    reading = 1'b1;
    @(posedge clk);
    $dumpfile(vcd);
    $dumpvars(2, controller);
    $display("%0.1f ns: dumping %0d read cycles to %s", $realtime, READ_CYCLES, vcd);
    repeat (READ_CYCLES) @(posedge clk);
    $dumpflush;

    $display("%0.1f ns: read phase ends, trim %h, %0d output changes", $realtime, trim, changes);
    if (changes != 0 || trim !== expected) begin
      $display("the outputs moved in the read phase");
      $fatal(1);
    end
    $display("read_cycles = %0d", READ_CYCLES);
    $finish;
  end

endmodule
