[library]
bias = {VBN = "0.8 - 0.25*vdd", VBP = 0.095}
