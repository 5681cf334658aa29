* a subcircuit with no .ends
.subckt dev_open d g s b
M1 d g s b model_open
