route = "klayout.db"
rows = [["XM3"], ["XM1"], ["XR1", "XR2"]]
