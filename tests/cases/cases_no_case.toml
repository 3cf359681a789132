scale = 2.5
seed = 2026
rings = 26
