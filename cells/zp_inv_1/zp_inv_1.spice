* zp_inv_1: inverter at the drive of the kit's inv_1
* diffusion rule: single finger, 0.29 um from gate edge to diffusion edge, ad = as = 0.29 W, pd = ps = 2 (W + 0.29)
.subckt zp_inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
