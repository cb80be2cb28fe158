// arnica_cal wrapper for d_cosim
`timescale 1ns/1ps

// Keep every port at 31 bits or fewer: the simulator's shim reads wider
// outputs through a 32-bit mask and returns other bits in their place.
module arnica_cal_cosim (
  input  wire [9:0]  din,
  output wire [20:0] dout_low,
  output wire [20:0] dout_high
);

  wire [39:0] trim;
  wire        cal;
  wire        ready;

  arnica_cal controller (
    .clk   (din[9]),
    .rst_n (din[8]),
    .q     (din[7:0]),
    .trim  (trim),
    .cal   (cal),
    .ready (ready)
  );

  assign dout_low  = {trim[19:0], cal};
  assign dout_high = {trim[39:20], ready};

endmodule
