# corners of the measurement tests, in the form of the specification's corner list
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27
