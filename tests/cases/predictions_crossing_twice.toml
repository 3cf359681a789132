[corner.ss]
f10_ghz = 1.2
slope_pct = 2.5
r2 = 0.998
compression = 0.9
vr_code20 = 0.85
[crossing.ss_cold]
process = "ss"
vdd = 1.08
temp = -40
f10_ghz = 1.1
slope_pct = 2.2
r2 = 0.99
compression = 0.7
vr_code20 = 0.9
[crossing.cold_slow]
process = "ss"
vdd = 1.08
temp = -40.0
f10_ghz = 1.0
slope_pct = 2.0
r2 = 0.99
compression = 0.6
vr_code20 = 0.92
