[corner.tt]
f10_ghz = 1.5
r1_ohm = 450.0
c1_pf = 0.0
r2_ohm = 600.0
c2_pf = 2.5
f10_bank_ghz = 1.2
isolation_db = 45.0
isolation_bank_db = 41.0
t_su_up_ns = 18.0
t_su_down_ns = 16.0
t_su_ns = 18.0
tolerance_up_mv = "0.1"
codes_per_mv_code0 = 0.1
codes_per_mv_code31 = 0.5
tolerance_down_mv = 0.15
[corner.ss]
f10_ghz = 1.2
r1_ohm = 500.0
c1_pf = 5.2
r2_ohm = "660"
c2_pf = 2.4
f10_bank_ghz = -1.0
isolation_db = 42.0
isolation_bank_db = 39.0
t_su_up_ns = 24.0
t_su_down_ns = 30.0
t_su_ns = 30.0
tolerance_up_mv = 0.12
codes_per_mv_code0 = 0.1
codes_per_mv_code31 = 0.5
tolerance_down_mv = 0.18
