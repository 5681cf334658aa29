name = "series_tgate"
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!A"
