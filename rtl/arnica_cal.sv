// arnica-sense calibration controller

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

  typedef enum logic [2:0] {SIGN, BIT3, BIT2, BIT1, BIT0, DONE} state_t;

  logic            clk_n;
  logic            gclk;
  logic [1:0]      reset_sync;
  logic            run;
  logic            done;
  state_t          state;
  logic            searching;
  logic [AMPS-1:0] decision;
  logic [AMPS-1:0] sign;
  logic [3:0]      magnitude [AMPS];
  int              trial;

  // Run on the falling edge, so each code settles while the amplifier is in reset
  assign clk_n = ~clk;

  // Synchronise reset on the ungated clock
  // A reset after READY must still restart the search, so the synchroniser and
  // the gate enable never sit behind the clock gate.
  always_ff @(posedge clk_n or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run = reset_sync[1];

  // Gate the search registers once done
  sg13g2_lgcp_1 search_gate (.GCLK(gclk), .CLK(clk_n), .GATE(!run || state != DONE));

  // Decode the magnitude bit under trial
  always_comb begin
    case (state)
      BIT3:    trial = 3;
      BIT2:    trial = 2;
      BIT1:    trial = 1;
      default: trial = 0;
    endcase
  end

  // Hold the decisions at zero outside the search
  // Q toggles on every read, and the logic behind it would otherwise switch
  // through the whole read phase although the search registers ignore it.
  assign searching = run && state != DONE;

  arnica_cal_hold #(.WIDTH(AMPS)) decision_hold (.d(q), .enable(searching), .q(decision));

  // Take one decision a cycle: sign first, then magnitude from the MSB
  // Reset is synchronous here: a warm reset must not move the codes under a
  // read in flight, so they return to zero only at a falling edge.
  always_ff @(posedge gclk) begin
    if (!run) begin
      state <= SIGN;
      sign  <= '0;
      for (int amp = 0; amp < AMPS; amp++) magnitude[amp] <= 4'b0000;
    end else begin
      case (state)
        SIGN: begin
          sign <= decision;
          for (int amp = 0; amp < AMPS; amp++) magnitude[amp] <= 4'b1000;
          state <= BIT3;
        end
        BIT3, BIT2, BIT1, BIT0: begin
          // Keep the trial bit while the amplifier still leans as in its first decision
          for (int amp = 0; amp < AMPS; amp++) begin
            if (decision[amp] != sign[amp]) magnitude[amp][trial] <= 1'b0;
            if (state != BIT0) magnitude[amp][trial - 1] <= 1'b1;
          end
          state <= state_t'(state + 3'd1);
        end
        default: state <= DONE;
      endcase
    end
  end

  // Flag the finished search on the ungated clock
  always_ff @(posedge clk_n) begin
    done <= run && state == DONE;
  end

  // Drive the trim bus, sign above magnitude for each amplifier
  always_comb begin
    for (int amp = 0; amp < AMPS; amp++)
      trim[5*amp +: 5] = {sign[amp], magnitude[amp]};
  end

  // Raise CAL as soon as reset is asserted, so the core treats every cycle
  // from then on as calibration; READY and the codes wait for a falling edge.
  assign cal   = !run || !done;
  assign ready = done;

endmodule

// Decision hold gate
// Keep this module whole in synthesis, so that the gate is not folded into the
// logic behind it and Q does not reach that logic past it.

(* keep_hierarchy *)
module arnica_cal_hold #(
  parameter int WIDTH = 8
) (
  input  logic [WIDTH-1:0] d,
  input  logic             enable,
  output logic [WIDTH-1:0] q
);

  assign q = d & {WIDTH{enable}};

endmodule
