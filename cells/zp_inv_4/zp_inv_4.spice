* zp_inv_4: inverter at four times the width of zp_inv_1
* diffusion rule: single finger, 0.29 um from gate edge to diffusion edge, ad = as = 0.29 W, pd = ps = 2 (W + 0.29)
.subckt zp_inv_4 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
