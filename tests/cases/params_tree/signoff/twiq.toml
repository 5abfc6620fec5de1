[library]
cells = ["inverter", "follower"]
