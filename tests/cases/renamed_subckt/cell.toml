name = "renamed_subckt"
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!A"
