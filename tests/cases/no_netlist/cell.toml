name = "no_netlist"
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!A"
