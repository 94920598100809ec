route = "klayout.db"
reason = "test case"
rows = [["XT1", "XT2"], ["XS1", "XSH1", "XS2", "XH2", "XSH2", "XH1"], ["XR1", "XR2"]]
