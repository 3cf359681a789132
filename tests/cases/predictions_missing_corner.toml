[corner.tt]
f10_ghz = 1.5
slope_pct = 3.3333333
[corner.ff]
f10_ghz = 2.0
slope_pct = 5.0
