`timescale 1ns/1ps
module zp_nand2_1 (Y, A, B);
  output Y;
  input A;
  input B;
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;

  nand (Y, A, B);

  specify
    (A => Y) = (0.0, 0.0);
    (B => Y) = (0.0, 0.0);
  endspecify
endmodule
