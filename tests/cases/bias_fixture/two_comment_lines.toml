[library]
cells = ["ubx_bias"]
schematic = "cells/{cell}.spice"
# Ideal VBN and VBP, one pair for the whole library,
# linear in vdd through the two corners.
bias = {VBN = "0.8 - 0.25*vdd"}

[[cell]]
name = "ubx_bias"
bias = {}
