name = "bad_device"
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!A"
