`timescale 1ns/1ps
module zp_iobuf_1 (PAD, Y, A, OE);
  inout PAD;
  output Y;
  input A;
  input OE;
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;

  bufif1 (PAD, A, OE);
  buf (Y, PAD);

  // cell_rise and cell_fall of tt_027C_1v80 at 0.122 ns input slew and the fourth load point;
  // OE to PAD as (01, 10, 0z, z1, 1z, z0): enable for 01, z1, 10 and z0, disable for 0z and 1z
  specify
    (A => PAD) = (0.275, 0.265);
    (OE => PAD) = (0.272, 0.305, 0.387, 0.272, 0.411, 0.305);
    (PAD => Y) = (0.0956, 0.107);
  endspecify
endmodule
