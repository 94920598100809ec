route = "klayout.db"
reason = "test case"
rows = [["XT"], ["XC1", "XC2"], ["XD1", "XD2"], ["XH1", "XH2"], ["XL1", "XL2"]]
