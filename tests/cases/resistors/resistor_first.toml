route = "klayout.db"
reason = "test case"
rows = [["XR1"]]
