# a pair with a shunt between its halves
route = "klayout.db"
reason = "test case"
rows = [["XT"], ["XM1", "XSH", "XM2"], ["XR1", "XR2"]]
