module tiny(Y, A, B);
  output Y;
  input A;
  input B;
  lib__nand2 _1_ (
    .A(A),
    .B(B)
    .Y(Y)
  );
endmodule
