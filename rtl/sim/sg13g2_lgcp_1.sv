// Clock gate behaviour for simulators without UDPs

module sg13g2_lgcp_1 (
  output logic GCLK,
  input  logic CLK,
  input  logic GATE
);

  logic enable;

  // Pass the enable while the clock is low, hold it while high
  always_latch
    if (!CLK) enable = GATE;

  assign GCLK = CLK & enable;

endmodule
