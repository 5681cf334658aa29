name = "tgate_2f"
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "A"
