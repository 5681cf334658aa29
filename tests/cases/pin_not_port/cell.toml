name = "pin_not_port"
inputs = ["A", "B"]
outputs = ["Y"]

[function]
Y = "!(A&B)"
