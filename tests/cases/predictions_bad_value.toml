[corner.tt]
f10_ghz = 0.0
slope_pct = 3.3333333
[corner.ss]
f10_ghz = 1.2
slope_pct = -2.5
[corner.ff]
f10_ghz = "2.0"
slope_pct = 5.0
[corner.fs]
f10_ghz = 1.5
slope_pct = nan
