[corner.tt]
f10_ghz = 1.5
vr_code10 = 0.75
r2 = 0.999
compression = 0.95
vr_code20 = 0.80
[corner.ss]
f10_ghz = 1.2
slope_pct = 2.5
r2 = 0.998
vr_code20 = 0.85
[crossing.ss_cold]
process = "ss"
vdd = 1.08
temp = -40
f10_ghz = 1.1
slope_pct = 2.2
r2 = 0.99
compression = 0.7
