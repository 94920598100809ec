route = "klayout.db"
reason = "test case"
rows = [["XN1"], ["XP1"], ["XR1"]]
