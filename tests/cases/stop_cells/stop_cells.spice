* stop_cells: behavioural cells for the delay transient's stop, no kit devices
* each output is an RC of 20 kohm and 50 fF (tau = 1 ns) behind an ideal gate

.subckt rc_inv A VGND VNB VPB VPWR Y
Bgate n1 VGND V = v(VPWR) - v(A)
R1 n1 Y 20k
C1 Y VGND 50f
.ends

* the output dips to about 1.2 V from 0.25 to 0.31 ns, below 80 % of 1.8 V and above 50 %
.subckt glitch_inv A VGND VNB VPB VPWR Y
Bgate n1 VGND V = v(VPWR) - v(A)
R1 n1 n2 20k
C1 n2 VGND 50f
Vglitch g VGND pwl(0 0 0.25n 0 0.27n 1 0.29n 1 0.31n 0)
Bout Y VGND V = v(n2) - 0.5 * v(g)
.ends

* the output never falls below 0.54 V
.subckt stuck_inv A VGND VNB VPB VPWR Y
Bgate n1 VGND V = v(VPWR) - 0.7 * v(A)
R1 n1 Y 20k
C1 Y VGND 50f
.ends

.subckt rc_buf A VGND VNB VPB VPWR Y
Bgate n1 VGND V = v(A)
R1 n1 Y 20k
C1 Y VGND 50f
.ends

.subckt rc_xor A B VGND VNB VPB VPWR Y
Bgate n1 VGND V = v(A) + v(B) - 2 * v(A) * v(B) / v(VPWR)
R1 n1 Y 20k
C1 Y VGND 50f
.ends
