[corner.ff]
f10_ghz = 2.0
slope_pct = 5.0
r2 = 0.997
compression = 0.8
vr_code20 = 0.75
[crossing.ff_hot]
vdd = 1.32
temp = 125
f10_ghz = 1.9
slope_pct = 4.5
r2 = 0.995
compression = 0.85
vr_code20 = 0.72
