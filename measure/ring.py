print("probe_x = 1")
