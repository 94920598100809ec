[library]
bias = {VBN = "0.8 - 0.25*vdd", VBP = "1.4891*vref - 1.5133"}
