// Ansvelo sequencer: power-up, reset release and gain changes of the analog core.
//
// EN low powers the core down at once through EN_A, with no clock, and resets the two-flop
// synchroniser and the state asynchronously; RST and CLAMP are asserted and READY is low. An EN
// glitch shorter than a clock period, or a drop in the middle of the count, therefore restarts the
// whole sequence. The state's reset is released through the synchroniser, 2 to 3 clocks after EN
// rises. The state then counts 88 clocks with RST and CLAMP high (the biases settle within 1.5 us
// of EN at the slowest corner, about a third of the count to spare), releases both on one edge and
// raises READY 8 clocks later, once the VGA has left the clamp.
//
// G follows GAIN on one edge. While CLAMP is high the VGA is a follower of VBASE_VGA, whose
// feedback factor of about 1 needs the compensation of the highest feedback factor in the map, so
// C is the map's code for gain code 0 (all branches on); on the edge where CLAMP falls, C becomes
// the map's code for G. A gain change while enabled holds CLAMP for 16 clocks and READY low
// meanwhile, and READY comes back 8 clocks after the clamp opens, as at wake-up; those 8 clocks
// also cover the VGA's settling from the follower's compensation to the gain's. GAIN is
// synchronous to CLK. Every output except EN_A comes from a flip-flop, so the analog lines never
// see a decoding glitch.

module ansvelo_seq
  import ansvelo_comp_map::*;
(
  input  logic       CLK,    // 40 MHz
  input  logic       EN,     // channel enable, asynchronous
  input  logic [4:0] GAIN,   // gain code, synchronous to CLK
  output logic       EN_A,   // analog enable: EN itself, so power-down needs no clock
  output logic       RST,    // integrator reset, high in power-down and during the count
  output logic       CLAMP,  // output clamp, high with RST and for 16 clocks after a gain change
  output logic [4:0] G,      // gain code of the VGA's legs
  output logic [2:0] C,      // compensation code of the VGA's Miller branches: code 0's under CLAMP
  output logic       READY   // channel ready to measure
);

  localparam logic [6:0] WAKE_CLOCKS  = 7'd88;  // RST and CLAMP held from the synchroniser's release
  localparam logic [3:0] READY_CLOCKS = 4'd8;   // READY after RST and CLAMP fall
  localparam logic [3:0] GAIN_CLOCKS  = 4'd15;  // 16 clamp clocks after a gain change: the edge of the change and 15 more

  assign EN_A = EN;

  // Two-flop synchroniser of EN, reset by EN low; its output is the state's reset.
  logic [1:0] sync;
  always_ff @(posedge CLK or negedge EN)
    if (!EN) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};
  logic run_n;
  assign run_n = sync[1];

  logic [6:0] wake;     // clocks since the state left reset, held at WAKE_CLOCKS
  logic [3:0] hold;     // clamp clocks left after a gain change
  logic [3:0] settle;   // clocks since RST and CLAMP fell, held at READY_CLOCKS

  logic [6:0] wake_next;
  logic [3:0] hold_next, settle_next;
  logic       changed, rst_next, clamp_next, ready_next;

  always_comb begin
    changed     = GAIN != G;
    wake_next   = (wake == WAKE_CLOCKS) ? wake : wake + 7'd1;
    hold_next   = changed ? GAIN_CLOCKS : ((hold != 4'd0) ? hold - 4'd1 : 4'd0);
    rst_next    = wake_next != WAKE_CLOCKS;
    clamp_next  = rst_next || changed || (hold != 4'd0);
    settle_next = (clamp_next || CLAMP) ? 4'd0
                : ((settle == READY_CLOCKS) ? settle : settle + 4'd1);
    ready_next  = !clamp_next && (settle_next == READY_CLOCKS);
  end

  always_ff @(posedge CLK or negedge run_n)
    if (!run_n) begin
      wake   <= 7'd0;
      hold   <= 4'd0;
      settle <= 4'd0;
      RST    <= 1'b1;
      CLAMP  <= 1'b1;
      READY  <= 1'b0;
      G      <= 5'd0;
      C      <= comp_code(5'd0);
    end else begin
      wake   <= wake_next;
      hold   <= hold_next;
      settle <= settle_next;
      RST    <= rst_next;
      CLAMP  <= clamp_next;
      READY  <= ready_next;
      G      <= GAIN;
      C      <= clamp_next ? comp_code(5'd0) : comp_code(GAIN);
    end

endmodule
