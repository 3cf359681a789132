[corner.tt]
f10_ghz = = 1.5
slope_pct = 3.3333333
