route = "klayout.db"
reason = "test case"
rows = [["XM3"], ["XR1", "XR2"], ["XM1", "XM2"]]
