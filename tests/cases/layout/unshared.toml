# XM6 shares no diffusion with the pair
route = "klayout.db"
reason = "test case"
rows = [["XM3"], ["XM1", "XM6", "XM2"], ["XM4", "XM5"]]
