* models shared by every section
.option scale=1.0u

.subckt dev_a d g s b
.param w = 1
M1 d g s b model_a w={w}
.model model_a.1 nmos level=54 lmin=0 lmax=1 vth0={bin_vth}
.model model_a.2 nmos level=54 lmin=1 lmax=2 vth0=0.5
.ends dev_a

.subckt dev_b d g s b
M1 d g s b shared_model
.ends dev_b

.model shared_model nmos level=54
+ vth0={more}

* dev_c is never instantiated, and its model names bin_vth
.subckt dev_c d g s b
M1 d g s b model_c
.model model_c nmos level=54 vth0={bin_vth}
.ends dev_c
