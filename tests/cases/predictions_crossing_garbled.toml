[corner.ss]
f10_ghz = 1.2
slope_pct = 2.5
r2 = 0.998
compression = 0.9
vr_code20 = 0.85
[crossing.ss_cold]
process = "ss"
vdd = 1.08
temp = "cold"
f10_ghz = 1.1
slope_pct = 2.2
r2 = 0.99
compression = 0.7
vr_code20 = 0.9
