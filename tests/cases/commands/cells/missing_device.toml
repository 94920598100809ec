route = "klayout.db"
rows = [["XM3"], ["XM1"], ["XM4", "XM5"]]
