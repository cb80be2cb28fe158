// Walking-one stand-in for the bridge test

// Carries the controller's module name and ports, so the d_cosim wrapper and
// its analog netlist are tested exactly as the macro uses them.
module arnica_cal #(
  parameter int AMPS = 8
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [AMPS-1:0]   q,
  output logic [5*AMPS-1:0] trim,
  output logic              cal,
  output logic              ready
);

  localparam int WIDTH = 5 * AMPS + 2;

  logic [WIDTH-1:0] walk;

  // Move a single 1 one place at each falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) walk <= '0;
    else if (walk == '0) walk <= WIDTH'(1);
    else walk <= walk << 1;
  end

  assign trim  = walk[5*AMPS-1:0];
  assign cal   = walk[5*AMPS];
  assign ready = walk[5*AMPS+1];

  logic unused;
  assign unused = ^q;

endmodule
