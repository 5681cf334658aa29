name = "hazard_buf"
inputs = ["A"]
outputs = ["Y"]
notes = "A test case for the delay transient's stop: its rising output crosses 80 % on a hazard pulse before its edge."

[function]
Y = "A"
