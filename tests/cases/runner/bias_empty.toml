[library]
bias = {}
