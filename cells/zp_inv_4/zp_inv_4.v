`timescale 1ns/1ps
module zp_inv_4 (Y, A);
  output Y;
  input A;
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;

  not (Y, A);

  // cell_rise and cell_fall of tt_027C_1v80 at 0.122 ns input slew and the fourth load point
  specify
    (A => Y) = (0.060, 0.036);
  endspecify
endmodule
