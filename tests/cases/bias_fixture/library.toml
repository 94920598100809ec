include = "signoff/ubrix.limits.toml"
name = "ubrix"

[library]
cells = ["ubx_bias", "ubx_buf"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
joined = ["VSS", "VDD", "VBN"]
# Ideal VBN before the first run of the bias bench.
bias = {VBN = "0.8 - 0.25*vdd"}

[[cell]]
name = "ubx_bias"
bias = {}
bench = "bias"

[[cell]]
name = "ubx_buf"
legal = "A ^ A_N"
