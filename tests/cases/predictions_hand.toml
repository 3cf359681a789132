# predictions against the synthetic cell of the measurement tests (1.5 GHz at code 10, 50 MHz a code)
[corner.tt]
f10_ghz = 1.5
slope_pct = 3.3333333
r2 = 0.999
compression = 0.95
vr_code20 = 0.80
vr_code0 = 0.70
vr_code10 = 0.75
park_error_pct = 0.5
i10_ua = 150.0
[corner.ss]
f10_ghz = 1.2
slope_pct = 2.5
r2 = 0.998
compression = 0.9
vr_code20 = 0.85
[corner.ff]
f10_ghz = 2
slope_pct = 5.0
r2 = 0.997
compression = 0.8
vr_code20 = 0.75
[crossing.ss_cold]
process = "ss"
vdd = 1.08
temp = -40
f10_ghz = 1.1
slope_pct = 2.2
r2 = 0.99
compression = 0.7
vr_code20 = 0.9
[crossing.ff_hot]
process = "ff"
vdd = 1.32
temp = 125
f10_ghz = 1.9
slope_pct = 4.5
r2 = 0.995
compression = 0.85
vr_code20 = 0.72
