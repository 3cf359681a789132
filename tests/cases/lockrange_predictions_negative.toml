[corner.tt]
lock_f0_ghz = 1.0445
lockrange_mhz = 196
drive_amp_v = 0.39
drive_r_ohm = -50
drive_c_ff = 1000
