route = "klayout.db"
reason = "test case"
rows = [["XM1", "XM2"], ["XR1"]]
