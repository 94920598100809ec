[library]
cells = ["ubx_bias"]
schematic = "cells/{cell}.spice"
joined = ["VSS", "VDD", "VBN"]
