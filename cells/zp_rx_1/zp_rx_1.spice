* zp_rx_1: receiver, a small input inverter driving a 4x output inverter
* diffusion rule: single finger, 0.29 um from gate edge to diffusion edge, ad = as = 0.29 W, pd = ps = 2 (W + 0.29)
.subckt zp_rx_1 A VGND VNB VPB VPWR X
XMN1 n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1 n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN2 X n VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMP2 X n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
