name = "zp_xor_case"
inputs = ["A", "B"]
outputs = ["Y"]
notes = """
A selects between two transmission gates into Y. With A low, XPA and XNAB pass Bp, which is B through two
inverters, and with A high, XNA and XPAB pass Bb. So Y follows A with B low and inverts it with B high, and A's
Miller part is negative with B low and positive with B high. XL is a pFET gated by A with both diffusions on Bb,
so its channel forms only with B low. We sized it to 1.8 um, which puts A's switching charge with B low 1.2 %
under that with B high at tt_nom_27, in the summed and the direct figures alike. That gap is past the 0.2 % tie,
so A's written Miller parts come from the second side state, B high.
"""

[function]
Y = "A^B"
