`timescale 1ns/1ps
module zp_tgmux2_1 (Y, A0, A1, S);
  output Y;
  input A0;
  input A1;
  input S;
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;

  wire sb, from0, from1;

  not (sb, S);
  and (from0, A0, sb);
  and (from1, A1, S);
  or (Y, from0, from1);

  // cell_rise and cell_fall of tt_027C_1v80 at 0.122 ns input slew and the fourth load point;
  // S takes the slower of its two side states
  specify
    (A0 => Y) = (0.124, 0.157);
    (A1 => Y) = (0.127, 0.156);
    (S => Y) = (0.155, 0.213);
  endspecify
endmodule
