[library]
cells = ["rail_bias", "open_bias", "extra_port", "no_vbn", "missing_model", "absent_bias"]
schematic = "tests/cases/bias_fixture/cells/{cell}.spice"
bias = {VBN = "0.8 - 0.25*vdd"}
