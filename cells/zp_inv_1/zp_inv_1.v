`timescale 1ns/1ps
module zp_inv_1 (Y, A);
  output Y;
  input A;
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;

  not (Y, A);

  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule
