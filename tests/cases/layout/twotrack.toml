route = "klayout.db"
reason = "test case"
rows = [["XT"], ["XM1", "XM2", "XM3", "XM4"], ["XL1", "XL2"]]
