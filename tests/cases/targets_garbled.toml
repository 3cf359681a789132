# Targets of osc_cell for `python3 -m caslock size targets/osc_cell.toml`. The corners are those of
# signoff/array.limits.toml; the crossing below is checked for the vr ceiling only.

[frequency
f10_ghz = 1.5
f10_floor_ghz = 1.3
# with --best, the least f(10) at the slowest corner: 20 cycles within a t_sample of 20 ns
f10_least_ghz = 1.0
slope_pct = 1.0

[dac]
i10_min_ua = 130
i10_max_ua = 150

[headroom]
vr20_max = 0.88
vr20_aim = 0.80
crossing = {name = "ss_cold", process = "ss", vdd = 1.08, temp = -40, res = "wcs", cap = "wcs"}

[mismatch]
sigma_max_pct = 0.7
ring_samples = 12

[parking]
error_max_pct = 1.0
codes = [0, 20]

[dump]
# VDD less the dump node, for the unit's Vdsat and its switch's drop; the margin covers the
# model's error against the extracted cell
headroom_min_v = 0.2
margin_v = 0.02

[bank]
c_unit_ff = 8.0

[search]
rings = [[4, 4], [4, 6], [5, 5], [5, 7.5], [6, 6], [6, 9], [8, 8]]
currents_ua = [110, 140, 175]
