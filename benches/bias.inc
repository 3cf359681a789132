* bias generator of the benches: iref into a diode of 8 DAC units,
* and the bias filters of the other cells on the bias line
* Written by `python3 -m caslock schematic` from design/sizes.toml and design/predictions.toml; do not edit by hand.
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

* filters of count cells in parallel as one ideal ladder, nominal at tt
* (C2 stands for the DAC unit gates)
.subckt filter_standin line top count=24 r1=306.372 c1=5.69788p r2=969.21 c2=2.24715p
R1 line vf {r1/count}
C1 vf top {count*c1}
R2 vf vg {r2/count}
C2 vg top {count*c2}
.ends filter_standin

* one finger of the filter capacitor C1, for the c1_channel bench
.param c1_finger_w = 18.5u c1_finger_l = 0.6u
