name = "garbled_width"
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!A"
