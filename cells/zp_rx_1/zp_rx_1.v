`timescale 1ns/1ps
module zp_rx_1 (X, A);
  output X;
  input A;
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;

  buf (X, A);

  // cell_rise and cell_fall of tt_027C_1v80 at 0.122 ns input slew and the fourth load point
  specify
    (A => X) = (0.134, 0.184);
  endspecify
endmodule
