[corner.tt]
f10_ghz = 0.0
slope_pct = 3.3333333
r2 = 0.999
compression = 0.95
vr_code20 = 0.80
[corner.ss]
f10_ghz = 1.2
slope_pct = -2.5
r2 = 0.998
compression = 0.9
vr_code20 = 0.85
[corner.ff]
f10_ghz = "2.0"
slope_pct = 5.0
r2 = 0.997
compression = 0.8
vr_code20 = 0.75
[corner.fs]
f10_ghz = 1.5
slope_pct = nan
r2 = 0.999
compression = 0.95
vr_code20 = 0.80
[crossing.tt_cold]
process = "tt"
vdd = 1.2
temp = -40
f10_ghz = 1.6
slope_pct = 3.5
r2 = 0.999
compression = "0.8"
vr_code20 = 0.78
[crossing.tt_hot]
process = "tt"
vdd = 1.2
temp = 125
f10_ghz = 1.4
slope_pct = 3.1
r2 = -0.5
compression = 0.9
vr_code20 = 0.82
