// The sequencer as one input and one output vector, for ngspice's d_cosim (Icarus), which takes
// the ports in order, most significant bit first. Compiled by `make` into
// build/cosim/ansvelo_seq.vvp, before the sequencer's files so that they share its timescale.
`timescale 1ns/1ps
module ansvelo_seq_cosim (
  input  logic [6:0]  I,  // CLK, EN, GAIN[4:0]
  output logic [11:0] O   // EN_A, RST, CLAMP, G[4:0], C[2:0], READY
);
  ansvelo_seq seq (
    .CLK(I[6]), .EN(I[5]), .GAIN(I[4:0]),
    .EN_A(O[11]), .RST(O[10]), .CLAMP(O[9]), .G(O[8:4]), .C(O[3:1]), .READY(O[0])
  );
endmodule
