* hazard_buf: a buffer whose rising output passes 80 % on a hazard pulse, drops, and rises again later
* Y = A & pb with pb = !(A & a3) and a3 = !A through three slow inverters: a rising A lifts Y until pb falls,
* and Y rises for good when a3 falls and pb comes back
.subckt hazard_buf A VGND VNB VPB VPWR Y
XI1N a1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1P a1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XI2N a2 a1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2P a2 a1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XI3N a3 a2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI3P a3 a2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C1 a1 VGND 3f
C2 a2 VGND 3f
C3 a3 VGND 3f
XP1N pb A m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2N m1 a3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1P pb A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2P pb a3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
CPB pb VGND 6f
XQ1N q A m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQ2N m2 pb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQ1P q A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XQ2P q pb VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XON Y q VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
XOP Y q VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends
