// Reset test of the sequencer: no output may stay unknown once EN is low.
`timescale 1ns/1ps

module seq_reset;

  logic       clk = 1'bx;
  logic       en = 1'bx;
  logic [4:0] gain = 5'bxxxxx;

  logic       en_a, rst, clamp, ready;
  logic [4:0] g;
  logic [2:0] c;

  ansvelo_seq dut (
    .CLK(clk), .EN(en), .GAIN(gain),
    .EN_A(en_a), .RST(rst), .CLAMP(clamp), .G(g), .C(c), .READY(ready)
  );

  // Output bits that are X or Z, each listed by name
  function automatic int unknown_outputs(input string stage);
    logic [11:0] bits;
    string names [12];
    int count;
    bits = {en_a, rst, clamp, ready, g, c};
    names = '{"EN_A", "RST", "CLAMP", "READY", "G[4]", "G[3]", "G[2]", "G[1]", "G[0]",
              "C[2]", "C[1]", "C[0]"};
    count = 0;
    for (int k = 0; k < 12; k++)
      if (bits[11 - k] !== 1'b0 && bits[11 - k] !== 1'b1) begin
        $display("unknown %s %s %b", stage, names[k], bits[11 - k]);
        count++;
      end
    $display("outputs %s unknown %0d", stage, count);
    return count;
  endfunction

  initial begin
    int after_reset, clocked;

    // Reset with the clock unknown, then the clock stopped low
    #20 en = 1'b0;
    #20 clk = 1'b0;
    #20 after_reset = unknown_outputs("reset");

    // Ten clocks at 40 MHz with EN still low
    repeat (20) #12.5 clk = ~clk;
    #5 clocked = unknown_outputs("clocked");

    $display("unknown_outputs = %0d", after_reset > clocked ? after_reset : clocked);
    $finish(0);
  end

endmodule
