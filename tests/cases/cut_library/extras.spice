* dev_d's model sits in a file included inside its body
.subckt dev_d d g s b
.include dev_d_model.spice
M1 d g s b model_d
.ends dev_d
