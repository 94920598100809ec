route = "klayout.db"
reason = "test case"
rows = [["XM1"], ["XR1"]]
