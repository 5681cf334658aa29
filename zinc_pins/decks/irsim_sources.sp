* shared drives, 0 to 1: gate step of the gate runs, junction sweep, gate step and precharge of the resistance runs
vgx gx 0 dc 0 pwl(0 0 1 0)
vjx jx 0 dc 0
vsx sx 0 dc 0 pwl(0 0 1 0)
vpc pc 0 dc 1 pwl(0 1 1 1)
.model zp_precharge sw vt=0.5 vh=0.2 ron=10 roff=1e12
