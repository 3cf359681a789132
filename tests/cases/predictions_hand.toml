# predictions against the synthetic cell of test_measure.py (1.5 GHz at code 10, 50 MHz a code)
[corner.tt]
f10_ghz = 1.5
slope_pct = 3.3333333
vr_code0 = 0.70
vr_code10 = 0.75
vr_code20 = 0.80
park_error_pct = 0.5
i10_ua = 150.0
[corner.ss]
f10_ghz = 1.2
slope_pct = 2.5
[corner.ff]
f10_ghz = 2
slope_pct = 5.0
