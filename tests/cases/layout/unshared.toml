# XM6 shares no diffusion with the pair
route = "klayout.db"
reason = "test case"
rows = [["XM3"], ["XM1", "XM6", "XM2"], ["XR1", "XR2"]]
