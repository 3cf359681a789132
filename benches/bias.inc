* bias generator of the benches: iref into a diode of 8 DAC units
* Written by `python3 -m caslock schematic` from design/sizes.toml; do not edit by hand.
.param iref = 17.6u
Iref vbias_d 0 {iref}
Xbd0 vbias_d vbias_d vdd_c vdd_c sg13_lv_pmos w=3u l=1u ng=1 m=1
Xbd1 vbias_d vbias_d vdd_c vdd_c sg13_lv_pmos w=3u l=1u ng=1 m=1
Xbd2 vbias_d vbias_d vdd_c vdd_c sg13_lv_pmos w=3u l=1u ng=1 m=1
Xbd3 vbias_d vbias_d vdd_c vdd_c sg13_lv_pmos w=3u l=1u ng=1 m=1
Xbd4 vbias_d vbias_d vdd_c vdd_c sg13_lv_pmos w=3u l=1u ng=1 m=1
Xbd5 vbias_d vbias_d vdd_c vdd_c sg13_lv_pmos w=3u l=1u ng=1 m=1
Xbd6 vbias_d vbias_d vdd_c vdd_c sg13_lv_pmos w=3u l=1u ng=1 m=1
Xbd7 vbias_d vbias_d vdd_c vdd_c sg13_lv_pmos w=3u l=1u ng=1 m=1
