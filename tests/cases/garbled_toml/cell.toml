name = "garbled_toml"
inputs = ["A"
outputs = ["Y"]

[function]
Y = "!A"
