route = "klayout.db"
reason = "test case"
rows = [["XT"], ["XB1", "XB2"], ["XA1", "XA2", "XA3", "XA4"], ["XL1", "XL2"]]
