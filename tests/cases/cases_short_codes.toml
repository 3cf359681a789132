scale = 2.5
seed = 2026
rings = 26

[[case]]
name = "hand"
fragment = "edge_ramp_row"
kernel = "edge_ramp_column"
x = [
    1.0, 1.0, 1.0, 1.0, 1.0,
    1.0, 1.0, 1.0, 1.0, 1.0,
    1.5, 0.5, 0.0, -0.5, -1.5,
    -1.0, -1.0, -1.0, -1.0, -1.0,
    -1.0, -1.0, -1.0, -1.0, -1.0,
]
w = [
    1.0, 1.0, 1.5, -1.0, -1.0,
    1.0, 1.0, 0.5, -1.0, -1.0,
    1.0, 1.0, 0.0, -1.0, -1.0,
    1.0, 1.0, -0.5, -1.0, -1.0,
    1.0, 1.0, -1.5, -1.0, -1.0,
]
codes = [0, 20, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10]
dot = 0.32
