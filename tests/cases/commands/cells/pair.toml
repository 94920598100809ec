route = "klayout.db"
rows = [["XM3"], ["XM1", "XM2"], ["XR1", "XR2"]]
