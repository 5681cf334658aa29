* zp_tgmux2_1: two transmission gates into mid, a select inverter and a two-inverter output buffer, all lvt
* diffusion rule: single finger, 0.29 um from gate edge to diffusion edge, ad = as = 0.29 W, pd = ps = 2 (W + 0.29)
* pfet_01v8_lvt has no model below L = 0.35 um
.subckt zp_tgmux2_1 A0 A1 S VGND VNB VPB VPWR Y
XSN sb S VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP sb S VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XN0 mid sb A0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP0 mid S A0 VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 mid S A1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP1 mid sb A1 VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 nb mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP1 nb mid VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XBN2 Y nb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XBP2 Y nb VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends
