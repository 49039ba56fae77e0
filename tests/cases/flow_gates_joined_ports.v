module tiny(Y, Z, A, B);
  output Y;
  output Z;
  input A;
  input B;
  assign Z = Y;
  lib__nand2 _1_ (
    .A(A),
    .B(B),
    .Y(Y)
  );
endmodule
