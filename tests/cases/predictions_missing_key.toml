[corner.tt]
f10_ghz = 1.5
vr_code10 = 0.75
