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

  // cell_rise and cell_fall of tt_027C_1v80 at 0.122 ns input slew and the fourth load point
  specify
    (A => Y) = (0.085, 0.079);
    (B => Y) = (0.094, 0.081);
  endspecify
endmodule
