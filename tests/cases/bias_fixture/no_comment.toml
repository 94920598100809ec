[library]
cells = ["ubx_bias"]
schematic = "cells/{cell}.spice"

bias = {VBN = "0.8 - 0.25*vdd"}
