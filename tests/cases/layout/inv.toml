route = "klayout.db"
reason = "test case"
rows = [["XN1", "XN2"], ["XP1", "XP2"]]
