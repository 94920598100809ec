route = "klayout.db"
reason = "test case"
rows = [["XM2", "XM1"], ["XR1"]]
