# predictions of the bias filter against the synthetic waveforms of the measurement tests
[corner.tt]
f10_ghz = 1.5
slope_pct = 3.3333333
r2 = 0.999
compression = 0.95
vr_code20 = 0.80
r1_ohm = 450.0
c1_pf = 5.5
r2_ohm = 600.0
c2_pf = 2.5
f10_bank_ghz = 1.2
isolation_db = 45.0
isolation_bank_db = 41.0
tau_slow_ns = 4.3
t_su_up_ns = 18.0
t_su_down_ns = 16.0
t_su_ns = 18.0
tolerance_up_mv = 0.1
codes_per_mv_code0 = 0.1
codes_per_mv_code31 = 0.5
tolerance_down_mv = 0.15
[corner.ss]
f10_ghz = 1.2
slope_pct = 2.5
r2 = 0.998
compression = 0.9
vr_code20 = 0.85
r1_ohm = 500.0
c1_pf = 5.2
r2_ohm = 660.0
c2_pf = 2.4
f10_bank_ghz = 1.0
isolation_db = 42.0
isolation_bank_db = 39.0
tau_slow_ns = 4.6
t_su_up_ns = 24.0
t_su_down_ns = 30.0
t_su_ns = 30.0
tolerance_up_mv = 0.12
codes_per_mv_code0 = 0.1
codes_per_mv_code31 = 0.5
tolerance_down_mv = 0.18
[crossing.ss_cold]
process = "ss"
vdd = 1.08
temp = -40
f10_ghz = 1.1
slope_pct = 2.2
r2 = 0.99
compression = 0.7
vr_code20 = 0.9
