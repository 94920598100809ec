route = "klayout.db"
reason = "test case"
rows = [["XM1", "XM2", "XM3"], ["XR1"]]
