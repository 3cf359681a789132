[corner.tt]
f10_ghz = = 1.5
slope_pct = 3.3333333
r2 = 0.999
compression = 0.95
vr_code20 = 0.80
