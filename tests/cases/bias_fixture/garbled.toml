[library
cells = ["ubx_bias"]
bias = {VBN = "0.8 - 0.25*vdd"}
