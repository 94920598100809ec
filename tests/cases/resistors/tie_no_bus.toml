route = "klayout.db"
reason = "test case"
rows = [["XA"], ["XD"], ["XR1"]]
