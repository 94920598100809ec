[library]
cells = ["ubx_buf"]
bias = {VBN = "0.8 - 0.25*vdd", VBP = "(1.5*vdd - 1.5) / 1"}
