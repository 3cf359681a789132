# Targets of osc_cell for `python3 -m caslock size targets/osc_cell.toml`. The corners are those of
# signoff/array.limits.toml, and the crossings below are sized for as well.

[frequency]
slope_pct = 1.0
# with --best, the least f(10) at the slowest corner that a sizing may keep
f10_least_ghz = 1.0
f10_equal_pct = 0.5

[compression]
# local slope at code 20 over that at code 0, and R2 over codes 0 to 20, held at every corner
# and at the crossings named here; the margin covers the model's error against the extracted cell
min = 0.6
margin = 0.03
r2_min = 0.99
crossings = ["ss_cold"]

[crossings]
ss_cold = {process = "ss", vdd = 1.08, temp = -40, res = "wcs", cap = "wcs"}
ff_hot = {process = "ff", vdd = 1.08, temp = 125, res = "bcs", cap = "bcs"}

[mismatch]
sigma_max_pct = 0.7
ring_samples = 12

[parking]
error_max_pct = 1.0
codes = [0, 20]

[dump]
# VDD less the dump node, for the unit's knee and its switch's drop; the margin covers the
# model's error against the extracted cell
headroom_min_v = 0.2
margin_v = 0.02

[coupling]
# mid coupling (code 4) is sized for lock: K/w0 at every corner, and 1.13/(K/w0) cycles at the
# slowest corner's frequency with the mid bank on
k_min = 0.1
lock_max_ns = 13
# C_unit is one square cap_cmim, tried at these sides and then halved down to side_step
sides = [1.14, 1.4, 1.7, 2.0, 2.3, 2.6, 3.0, 3.5, 4.0]
side_step = 0.02
# the averager of the 26 rings carries its wire and the detector's input besides the cells' avg
# ports (an estimate until osc_array is drawn), and its bias resistor
avg_external_ff = 170
avg_bias_kohm = 20
# phase response of n_0, from charge impulses over one cycle
impulse_points = 16
impulse_fc = 0.5

[search]
rings = [[4, 4], [4, 6], [5, 5], [5, 7.5], [6, 6], [6, 9], [8, 8], [8, 12], [10, 10], [10, 15]]
currents_ua = [110, 140, 175]

[filter]
# two rppd sections around a PMOS gate capacitor of c1_ng fingers of c1_w by c1_l, repeated,
# with the DAC gates as the second capacitor; the attenuation is held at every corner at f(10)
# with the bank of coupling_code on
attenuation_min_db = 40
margin_db = 0.5
c1_area_max_um2 = 600
c1_w = 4.0
c1_l = 1.0
c1_ng = 10
rppd_widths = [0.5, 1.0, 2.0, 4.0]
rppd_length_min = 0.5
rppd_length_max = 20.0
rppd_length_step = 0.1
coupling_code = 7
t_su_max_ns = 20
