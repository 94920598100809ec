route = "klayout.db"
reason = "test case"
rows = [["XM3"], ["XM1", "XM2"], ["XM4", "XM5"]]
