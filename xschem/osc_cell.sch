v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pins} -800 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -760 -100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -760 -60 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -640 -20 0 0 {name=p3 lab=vbias}
C {devices/iopin.sym} -760 20 0 0 {name=p4 lab=avg}
C {devices/ipin.sym} -640 60 0 0 {name=p5 lab=trig}
C {devices/ipin.sym} -640 100 0 0 {name=p6 lab=code_0}
C {devices/ipin.sym} -640 140 0 0 {name=p7 lab=code_1}
C {devices/ipin.sym} -640 180 0 0 {name=p8 lab=code_2}
C {devices/ipin.sym} -640 220 0 0 {name=p9 lab=code_3}
C {devices/ipin.sym} -640 260 0 0 {name=p10 lab=code_4}
C {devices/ipin.sym} -640 300 0 0 {name=p11 lab=ic_0}
C {devices/ipin.sym} -640 340 0 0 {name=p12 lab=ic_1}
C {devices/ipin.sym} -640 380 0 0 {name=p13 lab=ic_2}
C {devices/ipin.sym} -640 420 0 0 {name=p14 lab=cc_0}
C {devices/ipin.sym} -640 460 0 0 {name=p15 lab=cc_1}
C {devices/ipin.sym} -640 500 0 0 {name=p16 lab=cc_2}

T {input inverters} -100 -200 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTRIGP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 0 -50 0 {lab=trig}
C {devices/lab_pin.sym} -50 0 0 0 {name=lm50_0 sig_type=std_logic lab=trig}
N 20 0 70 0 {lab=vdd}
C {devices/lab_pin.sym} 70 0 0 1 {name=l70_0 sig_type=std_logic lab=vdd}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l20_m60 sig_type=std_logic lab=vdd}
N 20 30 20 60 {lab=trigb}
C {devices/lab_pin.sym} 20 60 0 1 {name=l20_60 sig_type=std_logic lab=trigb}
N 20 60 20 90 {lab=trigb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MTRIGN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 120 -50 120 {lab=trig}
C {devices/lab_pin.sym} -50 120 0 0 {name=lm50_120 sig_type=std_logic lab=trig}
N 20 120 70 120 {lab=vss}
C {devices/lab_pin.sym} 70 120 0 1 {name=l70_120 sig_type=std_logic lab=vss}
N 20 150 20 180 {lab=vss}
C {devices/lab_pin.sym} 20 180 0 1 {name=l20_180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MCODE0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 260 0 230 0 {lab=code_0}
C {devices/lab_pin.sym} 230 0 0 0 {name=l230_0 sig_type=std_logic lab=code_0}
N 300 0 350 0 {lab=vdd}
C {devices/lab_pin.sym} 350 0 0 1 {name=l350_0 sig_type=std_logic lab=vdd}
N 300 -30 300 -60 {lab=vdd}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l300_m60 sig_type=std_logic lab=vdd}
N 300 30 300 60 {lab=codeb_0}
C {devices/lab_pin.sym} 300 60 0 1 {name=l300_60 sig_type=std_logic lab=codeb_0}
N 300 60 300 90 {lab=codeb_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 120 0 0 {name=MCODE0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 120 230 120 {lab=code_0}
C {devices/lab_pin.sym} 230 120 0 0 {name=l230_120 sig_type=std_logic lab=code_0}
N 300 120 350 120 {lab=vss}
C {devices/lab_pin.sym} 350 120 0 1 {name=l350_120 sig_type=std_logic lab=vss}
N 300 150 300 180 {lab=vss}
C {devices/lab_pin.sym} 300 180 0 1 {name=l300_180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MCODE1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 0 510 0 {lab=code_1}
C {devices/lab_pin.sym} 510 0 0 0 {name=l510_0 sig_type=std_logic lab=code_1}
N 580 0 630 0 {lab=vdd}
C {devices/lab_pin.sym} 630 0 0 1 {name=l630_0 sig_type=std_logic lab=vdd}
N 580 -30 580 -60 {lab=vdd}
C {devices/lab_pin.sym} 580 -60 0 1 {name=l580_m60 sig_type=std_logic lab=vdd}
N 580 30 580 60 {lab=codeb_1}
C {devices/lab_pin.sym} 580 60 0 1 {name=l580_60 sig_type=std_logic lab=codeb_1}
N 580 60 580 90 {lab=codeb_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 120 0 0 {name=MCODE1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 120 510 120 {lab=code_1}
C {devices/lab_pin.sym} 510 120 0 0 {name=l510_120 sig_type=std_logic lab=code_1}
N 580 120 630 120 {lab=vss}
C {devices/lab_pin.sym} 630 120 0 1 {name=l630_120 sig_type=std_logic lab=vss}
N 580 150 580 180 {lab=vss}
C {devices/lab_pin.sym} 580 180 0 1 {name=l580_180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MCODE2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 0 790 0 {lab=code_2}
C {devices/lab_pin.sym} 790 0 0 0 {name=l790_0 sig_type=std_logic lab=code_2}
N 860 0 910 0 {lab=vdd}
C {devices/lab_pin.sym} 910 0 0 1 {name=l910_0 sig_type=std_logic lab=vdd}
N 860 -30 860 -60 {lab=vdd}
C {devices/lab_pin.sym} 860 -60 0 1 {name=l860_m60 sig_type=std_logic lab=vdd}
N 860 30 860 60 {lab=codeb_2}
C {devices/lab_pin.sym} 860 60 0 1 {name=l860_60 sig_type=std_logic lab=codeb_2}
N 860 60 860 90 {lab=codeb_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 120 0 0 {name=MCODE2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 120 790 120 {lab=code_2}
C {devices/lab_pin.sym} 790 120 0 0 {name=l790_120 sig_type=std_logic lab=code_2}
N 860 120 910 120 {lab=vss}
C {devices/lab_pin.sym} 910 120 0 1 {name=l910_120 sig_type=std_logic lab=vss}
N 860 150 860 180 {lab=vss}
C {devices/lab_pin.sym} 860 180 0 1 {name=l860_180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MCODE3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 0 1070 0 {lab=code_3}
C {devices/lab_pin.sym} 1070 0 0 0 {name=l1070_0 sig_type=std_logic lab=code_3}
N 1140 0 1190 0 {lab=vdd}
C {devices/lab_pin.sym} 1190 0 0 1 {name=l1190_0 sig_type=std_logic lab=vdd}
N 1140 -30 1140 -60 {lab=vdd}
C {devices/lab_pin.sym} 1140 -60 0 1 {name=l1140_m60 sig_type=std_logic lab=vdd}
N 1140 30 1140 60 {lab=codeb_3}
C {devices/lab_pin.sym} 1140 60 0 1 {name=l1140_60 sig_type=std_logic lab=codeb_3}
N 1140 60 1140 90 {lab=codeb_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 120 0 0 {name=MCODE3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 120 1070 120 {lab=code_3}
C {devices/lab_pin.sym} 1070 120 0 0 {name=l1070_120 sig_type=std_logic lab=code_3}
N 1140 120 1190 120 {lab=vss}
C {devices/lab_pin.sym} 1190 120 0 1 {name=l1190_120 sig_type=std_logic lab=vss}
N 1140 150 1140 180 {lab=vss}
C {devices/lab_pin.sym} 1140 180 0 1 {name=l1140_180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MCODE4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 0 1350 0 {lab=code_4}
C {devices/lab_pin.sym} 1350 0 0 0 {name=l1350_0 sig_type=std_logic lab=code_4}
N 1420 0 1470 0 {lab=vdd}
C {devices/lab_pin.sym} 1470 0 0 1 {name=l1470_0 sig_type=std_logic lab=vdd}
N 1420 -30 1420 -60 {lab=vdd}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l1420_m60 sig_type=std_logic lab=vdd}
N 1420 30 1420 60 {lab=codeb_4}
C {devices/lab_pin.sym} 1420 60 0 1 {name=l1420_60 sig_type=std_logic lab=codeb_4}
N 1420 60 1420 90 {lab=codeb_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MCODE4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 120 1350 120 {lab=code_4}
C {devices/lab_pin.sym} 1350 120 0 0 {name=l1350_120 sig_type=std_logic lab=code_4}
N 1420 120 1470 120 {lab=vss}
C {devices/lab_pin.sym} 1470 120 0 1 {name=l1470_120 sig_type=std_logic lab=vss}
N 1420 150 1420 180 {lab=vss}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l1420_180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MCC0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1660 0 1630 0 {lab=cc_0}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l1630_0 sig_type=std_logic lab=cc_0}
N 1700 0 1750 0 {lab=vdd}
C {devices/lab_pin.sym} 1750 0 0 1 {name=l1750_0 sig_type=std_logic lab=vdd}
N 1700 -30 1700 -60 {lab=vdd}
C {devices/lab_pin.sym} 1700 -60 0 1 {name=l1700_m60 sig_type=std_logic lab=vdd}
N 1700 30 1700 60 {lab=ccb_0}
C {devices/lab_pin.sym} 1700 60 0 1 {name=l1700_60 sig_type=std_logic lab=ccb_0}
N 1700 60 1700 90 {lab=ccb_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 120 0 0 {name=MCC0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 120 1630 120 {lab=cc_0}
C {devices/lab_pin.sym} 1630 120 0 0 {name=l1630_120 sig_type=std_logic lab=cc_0}
N 1700 120 1750 120 {lab=vss}
C {devices/lab_pin.sym} 1750 120 0 1 {name=l1750_120 sig_type=std_logic lab=vss}
N 1700 150 1700 180 {lab=vss}
C {devices/lab_pin.sym} 1700 180 0 1 {name=l1700_180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 0 0 0 {name=MCC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1940 0 1910 0 {lab=cc_1}
C {devices/lab_pin.sym} 1910 0 0 0 {name=l1910_0 sig_type=std_logic lab=cc_1}
N 1980 0 2030 0 {lab=vdd}
C {devices/lab_pin.sym} 2030 0 0 1 {name=l2030_0 sig_type=std_logic lab=vdd}
N 1980 -30 1980 -60 {lab=vdd}
C {devices/lab_pin.sym} 1980 -60 0 1 {name=l1980_m60 sig_type=std_logic lab=vdd}
N 1980 30 1980 60 {lab=ccb_1}
C {devices/lab_pin.sym} 1980 60 0 1 {name=l1980_60 sig_type=std_logic lab=ccb_1}
N 1980 60 1980 90 {lab=ccb_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 120 0 0 {name=MCC1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 120 1910 120 {lab=cc_1}
C {devices/lab_pin.sym} 1910 120 0 0 {name=l1910_120 sig_type=std_logic lab=cc_1}
N 1980 120 2030 120 {lab=vss}
C {devices/lab_pin.sym} 2030 120 0 1 {name=l2030_120 sig_type=std_logic lab=vss}
N 1980 150 1980 180 {lab=vss}
C {devices/lab_pin.sym} 1980 180 0 1 {name=l1980_180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MCC2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 0 2190 0 {lab=cc_2}
C {devices/lab_pin.sym} 2190 0 0 0 {name=l2190_0 sig_type=std_logic lab=cc_2}
N 2260 0 2310 0 {lab=vdd}
C {devices/lab_pin.sym} 2310 0 0 1 {name=l2310_0 sig_type=std_logic lab=vdd}
N 2260 -30 2260 -60 {lab=vdd}
C {devices/lab_pin.sym} 2260 -60 0 1 {name=l2260_m60 sig_type=std_logic lab=vdd}
N 2260 30 2260 60 {lab=ccb_2}
C {devices/lab_pin.sym} 2260 60 0 1 {name=l2260_60 sig_type=std_logic lab=ccb_2}
N 2260 60 2260 90 {lab=ccb_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 120 0 0 {name=MCC2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 120 2190 120 {lab=cc_2}
C {devices/lab_pin.sym} 2190 120 0 0 {name=l2190_120 sig_type=std_logic lab=cc_2}
N 2260 120 2310 120 {lab=vss}
C {devices/lab_pin.sym} 2310 120 0 1 {name=l2310_120 sig_type=std_logic lab=vss}
N 2260 150 2260 180 {lab=vss}
C {devices/lab_pin.sym} 2260 180 0 1 {name=l2260_180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=MIC0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2500 0 2470 0 {lab=ic_0}
C {devices/lab_pin.sym} 2470 0 0 0 {name=l2470_0 sig_type=std_logic lab=ic_0}
N 2540 0 2590 0 {lab=vdd}
C {devices/lab_pin.sym} 2590 0 0 1 {name=l2590_0 sig_type=std_logic lab=vdd}
N 2540 -30 2540 -60 {lab=vdd}
C {devices/lab_pin.sym} 2540 -60 0 1 {name=l2540_m60 sig_type=std_logic lab=vdd}
N 2540 30 2540 60 {lab=icb_0}
C {devices/lab_pin.sym} 2540 60 0 1 {name=l2540_60 sig_type=std_logic lab=icb_0}
N 2540 60 2540 90 {lab=icb_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 120 0 0 {name=MIC0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2500 120 2470 120 {lab=ic_0}
C {devices/lab_pin.sym} 2470 120 0 0 {name=l2470_120 sig_type=std_logic lab=ic_0}
N 2540 120 2590 120 {lab=vss}
C {devices/lab_pin.sym} 2590 120 0 1 {name=l2590_120 sig_type=std_logic lab=vss}
N 2540 150 2540 180 {lab=vss}
C {devices/lab_pin.sym} 2540 180 0 1 {name=l2540_180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MIC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2780 0 2750 0 {lab=ic_1}
C {devices/lab_pin.sym} 2750 0 0 0 {name=l2750_0 sig_type=std_logic lab=ic_1}
N 2820 0 2870 0 {lab=vdd}
C {devices/lab_pin.sym} 2870 0 0 1 {name=l2870_0 sig_type=std_logic lab=vdd}
N 2820 -30 2820 -60 {lab=vdd}
C {devices/lab_pin.sym} 2820 -60 0 1 {name=l2820_m60 sig_type=std_logic lab=vdd}
N 2820 30 2820 60 {lab=icb_1}
C {devices/lab_pin.sym} 2820 60 0 1 {name=l2820_60 sig_type=std_logic lab=icb_1}
N 2820 60 2820 90 {lab=icb_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 120 0 0 {name=MIC1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2780 120 2750 120 {lab=ic_1}
C {devices/lab_pin.sym} 2750 120 0 0 {name=l2750_120 sig_type=std_logic lab=ic_1}
N 2820 120 2870 120 {lab=vss}
C {devices/lab_pin.sym} 2870 120 0 1 {name=l2870_120 sig_type=std_logic lab=vss}
N 2820 150 2820 180 {lab=vss}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l2820_180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 0 0 0 {name=MIC2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3060 0 3030 0 {lab=ic_2}
C {devices/lab_pin.sym} 3030 0 0 0 {name=l3030_0 sig_type=std_logic lab=ic_2}
N 3100 0 3150 0 {lab=vdd}
C {devices/lab_pin.sym} 3150 0 0 1 {name=l3150_0 sig_type=std_logic lab=vdd}
N 3100 -30 3100 -60 {lab=vdd}
C {devices/lab_pin.sym} 3100 -60 0 1 {name=l3100_m60 sig_type=std_logic lab=vdd}
N 3100 30 3100 60 {lab=icb_2}
C {devices/lab_pin.sym} 3100 60 0 1 {name=l3100_60 sig_type=std_logic lab=icb_2}
N 3100 60 3100 90 {lab=icb_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 120 0 0 {name=MIC2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 120 3030 120 {lab=ic_2}
C {devices/lab_pin.sym} 3030 120 0 0 {name=l3030_120 sig_type=std_logic lab=ic_2}
N 3100 120 3150 120 {lab=vss}
C {devices/lab_pin.sym} 3150 120 0 1 {name=l3150_120 sig_type=std_logic lab=vss}
N 3100 150 3100 180 {lab=vss}
C {devices/lab_pin.sym} 3100 180 0 1 {name=l3100_180 sig_type=std_logic lab=vss}

T {ring stage 0} -100 400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MRP0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 500 -50 500 {lab=n_0}
C {devices/lab_pin.sym} -50 500 0 0 {name=lm50_500 sig_type=std_logic lab=n_0}
N 20 500 70 500 {lab=vr}
C {devices/lab_pin.sym} 70 500 0 1 {name=l70_500 sig_type=std_logic lab=vr}
N 20 470 20 440 {lab=vr}
C {devices/lab_pin.sym} 20 440 0 1 {name=l20_440 sig_type=std_logic lab=vr}
N 20 530 20 560 {lab=o_0}
C {devices/lab_pin.sym} 20 560 0 1 {name=l20_560 sig_type=std_logic lab=o_0}
N 20 560 20 590 {lab=o_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MRN0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 620 -50 620 {lab=n_0}
C {devices/lab_pin.sym} -50 620 0 0 {name=lm50_620 sig_type=std_logic lab=n_0}
N 20 620 70 620 {lab=vss}
C {devices/lab_pin.sym} 70 620 0 1 {name=l70_620 sig_type=std_logic lab=vss}
N 20 650 20 680 {lab=vss}
C {devices/lab_pin.sym} 20 680 0 1 {name=l20_680 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 500 0 0 {name=MGN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 500 230 500 {lab=trig}
C {devices/lab_pin.sym} 230 500 0 0 {name=l230_500 sig_type=std_logic lab=trig}
N 300 500 350 500 {lab=vss}
C {devices/lab_pin.sym} 350 500 0 1 {name=l350_500 sig_type=std_logic lab=vss}
N 300 470 300 440 {lab=o_0}
C {devices/lab_pin.sym} 300 440 0 1 {name=l300_440 sig_type=std_logic lab=o_0}
N 300 530 300 560 {lab=n_1}
C {devices/lab_pin.sym} 300 560 0 1 {name=l300_560 sig_type=std_logic lab=n_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 500 0 0 {name=MGP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 500 510 500 {lab=trigb}
C {devices/lab_pin.sym} 510 500 0 0 {name=l510_500 sig_type=std_logic lab=trigb}
N 580 500 630 500 {lab=vdd}
C {devices/lab_pin.sym} 630 500 0 1 {name=l630_500 sig_type=std_logic lab=vdd}
N 580 470 580 440 {lab=n_1}
C {devices/lab_pin.sym} 580 440 0 1 {name=l580_440 sig_type=std_logic lab=n_1}
N 580 530 580 560 {lab=o_0}
C {devices/lab_pin.sym} 580 560 0 1 {name=l580_560 sig_type=std_logic lab=o_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 500 0 0 {name=MTPE0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 500 790 500 {lab=trig}
C {devices/lab_pin.sym} 790 500 0 0 {name=l790_500 sig_type=std_logic lab=trig}
N 860 500 910 500 {lab=vdd}
C {devices/lab_pin.sym} 910 500 0 1 {name=l910_500 sig_type=std_logic lab=vdd}
N 860 470 860 440 {lab=vdd}
C {devices/lab_pin.sym} 860 440 0 1 {name=l860_440 sig_type=std_logic lab=vdd}
N 860 530 860 560 {lab=tp_0}
C {devices/lab_pin.sym} 860 560 0 1 {name=l860_560 sig_type=std_logic lab=tp_0}
N 860 560 860 590 {lab=tp_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 620 0 0 {name=MTPD0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 620 790 620 {lab=icb_0}
C {devices/lab_pin.sym} 790 620 0 0 {name=l790_620 sig_type=std_logic lab=icb_0}
N 860 620 910 620 {lab=vdd}
C {devices/lab_pin.sym} 910 620 0 1 {name=l910_620 sig_type=std_logic lab=vdd}
N 860 650 860 680 {lab=n_0}
C {devices/lab_pin.sym} 860 680 0 1 {name=l860_680 sig_type=std_logic lab=n_0}
N 860 680 860 710 {lab=n_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 740 0 0 {name=MTND0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 740 790 740 {lab=icb_0}
C {devices/lab_pin.sym} 790 740 0 0 {name=l790_740 sig_type=std_logic lab=icb_0}
N 860 740 910 740 {lab=vss}
C {devices/lab_pin.sym} 910 740 0 1 {name=l910_740 sig_type=std_logic lab=vss}
N 860 770 860 800 {lab=tn_0}
C {devices/lab_pin.sym} 860 800 0 1 {name=l860_800 sig_type=std_logic lab=tn_0}
N 860 800 860 830 {lab=tn_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 860 0 0 {name=MTNE0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 860 790 860 {lab=trigb}
C {devices/lab_pin.sym} 790 860 0 0 {name=l790_860 sig_type=std_logic lab=trigb}
N 860 860 910 860 {lab=vss}
C {devices/lab_pin.sym} 910 860 0 1 {name=l910_860 sig_type=std_logic lab=vss}
N 860 890 860 920 {lab=vss}
C {devices/lab_pin.sym} 860 920 0 1 {name=l860_920 sig_type=std_logic lab=vss}
T {ring stage 1} 1020 400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 500 0 0 {name=MRP1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 500 1070 500 {lab=n_1}
C {devices/lab_pin.sym} 1070 500 0 0 {name=l1070_500 sig_type=std_logic lab=n_1}
N 1140 500 1190 500 {lab=vr}
C {devices/lab_pin.sym} 1190 500 0 1 {name=l1190_500 sig_type=std_logic lab=vr}
N 1140 470 1140 440 {lab=vr}
C {devices/lab_pin.sym} 1140 440 0 1 {name=l1140_440 sig_type=std_logic lab=vr}
N 1140 530 1140 560 {lab=o_1}
C {devices/lab_pin.sym} 1140 560 0 1 {name=l1140_560 sig_type=std_logic lab=o_1}
N 1140 560 1140 590 {lab=o_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 620 0 0 {name=MRN1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 620 1070 620 {lab=n_1}
C {devices/lab_pin.sym} 1070 620 0 0 {name=l1070_620 sig_type=std_logic lab=n_1}
N 1140 620 1190 620 {lab=vss}
C {devices/lab_pin.sym} 1190 620 0 1 {name=l1190_620 sig_type=std_logic lab=vss}
N 1140 650 1140 680 {lab=vss}
C {devices/lab_pin.sym} 1140 680 0 1 {name=l1140_680 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=MGN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 500 1350 500 {lab=trig}
C {devices/lab_pin.sym} 1350 500 0 0 {name=l1350_500 sig_type=std_logic lab=trig}
N 1420 500 1470 500 {lab=vss}
C {devices/lab_pin.sym} 1470 500 0 1 {name=l1470_500 sig_type=std_logic lab=vss}
N 1420 470 1420 440 {lab=o_1}
C {devices/lab_pin.sym} 1420 440 0 1 {name=l1420_440 sig_type=std_logic lab=o_1}
N 1420 530 1420 560 {lab=n_2}
C {devices/lab_pin.sym} 1420 560 0 1 {name=l1420_560 sig_type=std_logic lab=n_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 500 0 0 {name=MGP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1660 500 1630 500 {lab=trigb}
C {devices/lab_pin.sym} 1630 500 0 0 {name=l1630_500 sig_type=std_logic lab=trigb}
N 1700 500 1750 500 {lab=vdd}
C {devices/lab_pin.sym} 1750 500 0 1 {name=l1750_500 sig_type=std_logic lab=vdd}
N 1700 470 1700 440 {lab=n_2}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l1700_440 sig_type=std_logic lab=n_2}
N 1700 530 1700 560 {lab=o_1}
C {devices/lab_pin.sym} 1700 560 0 1 {name=l1700_560 sig_type=std_logic lab=o_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 500 0 0 {name=MTPE1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1940 500 1910 500 {lab=trig}
C {devices/lab_pin.sym} 1910 500 0 0 {name=l1910_500 sig_type=std_logic lab=trig}
N 1980 500 2030 500 {lab=vdd}
C {devices/lab_pin.sym} 2030 500 0 1 {name=l2030_500 sig_type=std_logic lab=vdd}
N 1980 470 1980 440 {lab=vdd}
C {devices/lab_pin.sym} 1980 440 0 1 {name=l1980_440 sig_type=std_logic lab=vdd}
N 1980 530 1980 560 {lab=tp_1}
C {devices/lab_pin.sym} 1980 560 0 1 {name=l1980_560 sig_type=std_logic lab=tp_1}
N 1980 560 1980 590 {lab=tp_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 620 0 0 {name=MTPD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1940 620 1910 620 {lab=icb_1}
C {devices/lab_pin.sym} 1910 620 0 0 {name=l1910_620 sig_type=std_logic lab=icb_1}
N 1980 620 2030 620 {lab=vdd}
C {devices/lab_pin.sym} 2030 620 0 1 {name=l2030_620 sig_type=std_logic lab=vdd}
N 1980 650 1980 680 {lab=n_1}
C {devices/lab_pin.sym} 1980 680 0 1 {name=l1980_680 sig_type=std_logic lab=n_1}
N 1980 680 1980 710 {lab=n_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 740 0 0 {name=MTND1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 740 1910 740 {lab=icb_1}
C {devices/lab_pin.sym} 1910 740 0 0 {name=l1910_740 sig_type=std_logic lab=icb_1}
N 1980 740 2030 740 {lab=vss}
C {devices/lab_pin.sym} 2030 740 0 1 {name=l2030_740 sig_type=std_logic lab=vss}
N 1980 770 1980 800 {lab=tn_1}
C {devices/lab_pin.sym} 1980 800 0 1 {name=l1980_800 sig_type=std_logic lab=tn_1}
N 1980 800 1980 830 {lab=tn_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 860 0 0 {name=MTNE1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 860 1910 860 {lab=trigb}
C {devices/lab_pin.sym} 1910 860 0 0 {name=l1910_860 sig_type=std_logic lab=trigb}
N 1980 860 2030 860 {lab=vss}
C {devices/lab_pin.sym} 2030 860 0 1 {name=l2030_860 sig_type=std_logic lab=vss}
N 1980 890 1980 920 {lab=vss}
C {devices/lab_pin.sym} 1980 920 0 1 {name=l1980_920 sig_type=std_logic lab=vss}
T {ring stage 2} 2140 400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 500 0 0 {name=MRP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 500 2190 500 {lab=n_2}
C {devices/lab_pin.sym} 2190 500 0 0 {name=l2190_500 sig_type=std_logic lab=n_2}
N 2260 500 2310 500 {lab=vr}
C {devices/lab_pin.sym} 2310 500 0 1 {name=l2310_500 sig_type=std_logic lab=vr}
N 2260 470 2260 440 {lab=vr}
C {devices/lab_pin.sym} 2260 440 0 1 {name=l2260_440 sig_type=std_logic lab=vr}
N 2260 530 2260 560 {lab=o_2}
C {devices/lab_pin.sym} 2260 560 0 1 {name=l2260_560 sig_type=std_logic lab=o_2}
N 2260 560 2260 590 {lab=o_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 620 0 0 {name=MRN2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 620 2190 620 {lab=n_2}
C {devices/lab_pin.sym} 2190 620 0 0 {name=l2190_620 sig_type=std_logic lab=n_2}
N 2260 620 2310 620 {lab=vss}
C {devices/lab_pin.sym} 2310 620 0 1 {name=l2310_620 sig_type=std_logic lab=vss}
N 2260 650 2260 680 {lab=vss}
C {devices/lab_pin.sym} 2260 680 0 1 {name=l2260_680 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 500 0 0 {name=MGN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2500 500 2470 500 {lab=trig}
C {devices/lab_pin.sym} 2470 500 0 0 {name=l2470_500 sig_type=std_logic lab=trig}
N 2540 500 2590 500 {lab=vss}
C {devices/lab_pin.sym} 2590 500 0 1 {name=l2590_500 sig_type=std_logic lab=vss}
N 2540 470 2540 440 {lab=o_2}
C {devices/lab_pin.sym} 2540 440 0 1 {name=l2540_440 sig_type=std_logic lab=o_2}
N 2540 530 2540 560 {lab=n_0}
C {devices/lab_pin.sym} 2540 560 0 1 {name=l2540_560 sig_type=std_logic lab=n_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 500 0 0 {name=MGP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2780 500 2750 500 {lab=trigb}
C {devices/lab_pin.sym} 2750 500 0 0 {name=l2750_500 sig_type=std_logic lab=trigb}
N 2820 500 2870 500 {lab=vdd}
C {devices/lab_pin.sym} 2870 500 0 1 {name=l2870_500 sig_type=std_logic lab=vdd}
N 2820 470 2820 440 {lab=n_0}
C {devices/lab_pin.sym} 2820 440 0 1 {name=l2820_440 sig_type=std_logic lab=n_0}
N 2820 530 2820 560 {lab=o_2}
C {devices/lab_pin.sym} 2820 560 0 1 {name=l2820_560 sig_type=std_logic lab=o_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 500 0 0 {name=MTPE2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3060 500 3030 500 {lab=trig}
C {devices/lab_pin.sym} 3030 500 0 0 {name=l3030_500 sig_type=std_logic lab=trig}
N 3100 500 3150 500 {lab=vdd}
C {devices/lab_pin.sym} 3150 500 0 1 {name=l3150_500 sig_type=std_logic lab=vdd}
N 3100 470 3100 440 {lab=vdd}
C {devices/lab_pin.sym} 3100 440 0 1 {name=l3100_440 sig_type=std_logic lab=vdd}
N 3100 530 3100 560 {lab=tp_2}
C {devices/lab_pin.sym} 3100 560 0 1 {name=l3100_560 sig_type=std_logic lab=tp_2}
N 3100 560 3100 590 {lab=tp_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 620 0 0 {name=MTPD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3060 620 3030 620 {lab=icb_2}
C {devices/lab_pin.sym} 3030 620 0 0 {name=l3030_620 sig_type=std_logic lab=icb_2}
N 3100 620 3150 620 {lab=vdd}
C {devices/lab_pin.sym} 3150 620 0 1 {name=l3150_620 sig_type=std_logic lab=vdd}
N 3100 650 3100 680 {lab=n_2}
C {devices/lab_pin.sym} 3100 680 0 1 {name=l3100_680 sig_type=std_logic lab=n_2}
N 3100 680 3100 710 {lab=n_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 740 0 0 {name=MTND2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 740 3030 740 {lab=icb_2}
C {devices/lab_pin.sym} 3030 740 0 0 {name=l3030_740 sig_type=std_logic lab=icb_2}
N 3100 740 3150 740 {lab=vss}
C {devices/lab_pin.sym} 3150 740 0 1 {name=l3150_740 sig_type=std_logic lab=vss}
N 3100 770 3100 800 {lab=tn_2}
C {devices/lab_pin.sym} 3100 800 0 1 {name=l3100_800 sig_type=std_logic lab=tn_2}
N 3100 800 3100 830 {lab=tn_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 860 0 0 {name=MTNE2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 860 3030 860 {lab=trigb}
C {devices/lab_pin.sym} 3030 860 0 0 {name=l3030_860 sig_type=std_logic lab=trigb}
N 3100 860 3150 860 {lab=vss}
C {devices/lab_pin.sym} 3150 860 0 1 {name=l3150_860 sig_type=std_logic lab=vss}
N 3100 890 3100 920 {lab=vss}
C {devices/lab_pin.sym} 3100 920 0 1 {name=l3100_920 sig_type=std_logic lab=vss}

T {current dac, unit sources repeated per bit, steered to vr or dump} -100 1000 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MUbase l=1u w=3u ng=1 m=58 model=sg13_lv_pmos spiceprefix=X}
N -20 1100 -50 1100 {lab=vg}
C {devices/lab_pin.sym} -50 1100 0 0 {name=lm50_1100 sig_type=std_logic lab=vg}
N 20 1100 70 1100 {lab=vdd}
C {devices/lab_pin.sym} 70 1100 0 1 {name=l70_1100 sig_type=std_logic lab=vdd}
N 20 1070 20 1040 {lab=vdd}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l20_1040 sig_type=std_logic lab=vdd}
N 20 1130 20 1160 {lab=vr}
C {devices/lab_pin.sym} 20 1160 0 1 {name=l20_1160 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1100 0 0 {name=MU0 l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 1100 510 1100 {lab=vg}
C {devices/lab_pin.sym} 510 1100 0 0 {name=l510_1100 sig_type=std_logic lab=vg}
N 580 1100 630 1100 {lab=vdd}
C {devices/lab_pin.sym} 630 1100 0 1 {name=l630_1100 sig_type=std_logic lab=vdd}
N 580 1070 580 1040 {lab=vdd}
C {devices/lab_pin.sym} 580 1040 0 1 {name=l580_1040 sig_type=std_logic lab=vdd}
N 580 1130 580 1160 {lab=dac_0}
C {devices/lab_pin.sym} 580 1160 0 1 {name=l580_1160 sig_type=std_logic lab=dac_0}
N 580 1160 580 1190 {lab=dac_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1220 0 0 {name=MSW0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 1220 510 1220 {lab=codeb_0}
C {devices/lab_pin.sym} 510 1220 0 0 {name=l510_1220 sig_type=std_logic lab=codeb_0}
N 580 1220 630 1220 {lab=vdd}
C {devices/lab_pin.sym} 630 1220 0 1 {name=l630_1220 sig_type=std_logic lab=vdd}
N 580 1250 580 1280 {lab=vr}
C {devices/lab_pin.sym} 580 1280 0 1 {name=l580_1280 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1220 0 0 {name=MSD0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 1220 790 1220 {lab=code_0}
C {devices/lab_pin.sym} 790 1220 0 0 {name=l790_1220 sig_type=std_logic lab=code_0}
N 860 1220 910 1220 {lab=vdd}
C {devices/lab_pin.sym} 910 1220 0 1 {name=l910_1220 sig_type=std_logic lab=vdd}
N 860 1190 860 1160 {lab=dac_0}
C {devices/lab_pin.sym} 860 1160 0 1 {name=l860_1160 sig_type=std_logic lab=dac_0}
N 860 1250 860 1280 {lab=dump}
C {devices/lab_pin.sym} 860 1280 0 1 {name=l860_1280 sig_type=std_logic lab=dump}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1100 0 0 {name=MU1 l=1u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 1100 1100 1070 1100 {lab=vg}
C {devices/lab_pin.sym} 1070 1100 0 0 {name=l1070_1100 sig_type=std_logic lab=vg}
N 1140 1100 1190 1100 {lab=vdd}
C {devices/lab_pin.sym} 1190 1100 0 1 {name=l1190_1100 sig_type=std_logic lab=vdd}
N 1140 1070 1140 1040 {lab=vdd}
C {devices/lab_pin.sym} 1140 1040 0 1 {name=l1140_1040 sig_type=std_logic lab=vdd}
N 1140 1130 1140 1160 {lab=dac_1}
C {devices/lab_pin.sym} 1140 1160 0 1 {name=l1140_1160 sig_type=std_logic lab=dac_1}
N 1140 1160 1140 1190 {lab=dac_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1220 0 0 {name=MSW1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 1220 1070 1220 {lab=codeb_1}
C {devices/lab_pin.sym} 1070 1220 0 0 {name=l1070_1220 sig_type=std_logic lab=codeb_1}
N 1140 1220 1190 1220 {lab=vdd}
C {devices/lab_pin.sym} 1190 1220 0 1 {name=l1190_1220 sig_type=std_logic lab=vdd}
N 1140 1250 1140 1280 {lab=vr}
C {devices/lab_pin.sym} 1140 1280 0 1 {name=l1140_1280 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1220 0 0 {name=MSD1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 1220 1350 1220 {lab=code_1}
C {devices/lab_pin.sym} 1350 1220 0 0 {name=l1350_1220 sig_type=std_logic lab=code_1}
N 1420 1220 1470 1220 {lab=vdd}
C {devices/lab_pin.sym} 1470 1220 0 1 {name=l1470_1220 sig_type=std_logic lab=vdd}
N 1420 1190 1420 1160 {lab=dac_1}
C {devices/lab_pin.sym} 1420 1160 0 1 {name=l1420_1160 sig_type=std_logic lab=dac_1}
N 1420 1250 1420 1280 {lab=dump}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l1420_1280 sig_type=std_logic lab=dump}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1100 0 0 {name=MU2 l=1u w=3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 1660 1100 1630 1100 {lab=vg}
C {devices/lab_pin.sym} 1630 1100 0 0 {name=l1630_1100 sig_type=std_logic lab=vg}
N 1700 1100 1750 1100 {lab=vdd}
C {devices/lab_pin.sym} 1750 1100 0 1 {name=l1750_1100 sig_type=std_logic lab=vdd}
N 1700 1070 1700 1040 {lab=vdd}
C {devices/lab_pin.sym} 1700 1040 0 1 {name=l1700_1040 sig_type=std_logic lab=vdd}
N 1700 1130 1700 1160 {lab=dac_2}
C {devices/lab_pin.sym} 1700 1160 0 1 {name=l1700_1160 sig_type=std_logic lab=dac_2}
N 1700 1160 1700 1190 {lab=dac_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1220 0 0 {name=MSW2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1660 1220 1630 1220 {lab=codeb_2}
C {devices/lab_pin.sym} 1630 1220 0 0 {name=l1630_1220 sig_type=std_logic lab=codeb_2}
N 1700 1220 1750 1220 {lab=vdd}
C {devices/lab_pin.sym} 1750 1220 0 1 {name=l1750_1220 sig_type=std_logic lab=vdd}
N 1700 1250 1700 1280 {lab=vr}
C {devices/lab_pin.sym} 1700 1280 0 1 {name=l1700_1280 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1220 0 0 {name=MSD2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1940 1220 1910 1220 {lab=code_2}
C {devices/lab_pin.sym} 1910 1220 0 0 {name=l1910_1220 sig_type=std_logic lab=code_2}
N 1980 1220 2030 1220 {lab=vdd}
C {devices/lab_pin.sym} 2030 1220 0 1 {name=l2030_1220 sig_type=std_logic lab=vdd}
N 1980 1190 1980 1160 {lab=dac_2}
C {devices/lab_pin.sym} 1980 1160 0 1 {name=l1980_1160 sig_type=std_logic lab=dac_2}
N 1980 1250 1980 1280 {lab=dump}
C {devices/lab_pin.sym} 1980 1280 0 1 {name=l1980_1280 sig_type=std_logic lab=dump}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1100 0 0 {name=MU3 l=1u w=3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 2220 1100 2190 1100 {lab=vg}
C {devices/lab_pin.sym} 2190 1100 0 0 {name=l2190_1100 sig_type=std_logic lab=vg}
N 2260 1100 2310 1100 {lab=vdd}
C {devices/lab_pin.sym} 2310 1100 0 1 {name=l2310_1100 sig_type=std_logic lab=vdd}
N 2260 1070 2260 1040 {lab=vdd}
C {devices/lab_pin.sym} 2260 1040 0 1 {name=l2260_1040 sig_type=std_logic lab=vdd}
N 2260 1130 2260 1160 {lab=dac_3}
C {devices/lab_pin.sym} 2260 1160 0 1 {name=l2260_1160 sig_type=std_logic lab=dac_3}
N 2260 1160 2260 1190 {lab=dac_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1220 0 0 {name=MSW3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 1220 2190 1220 {lab=codeb_3}
C {devices/lab_pin.sym} 2190 1220 0 0 {name=l2190_1220 sig_type=std_logic lab=codeb_3}
N 2260 1220 2310 1220 {lab=vdd}
C {devices/lab_pin.sym} 2310 1220 0 1 {name=l2310_1220 sig_type=std_logic lab=vdd}
N 2260 1250 2260 1280 {lab=vr}
C {devices/lab_pin.sym} 2260 1280 0 1 {name=l2260_1280 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1220 0 0 {name=MSD3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2500 1220 2470 1220 {lab=code_3}
C {devices/lab_pin.sym} 2470 1220 0 0 {name=l2470_1220 sig_type=std_logic lab=code_3}
N 2540 1220 2590 1220 {lab=vdd}
C {devices/lab_pin.sym} 2590 1220 0 1 {name=l2590_1220 sig_type=std_logic lab=vdd}
N 2540 1190 2540 1160 {lab=dac_3}
C {devices/lab_pin.sym} 2540 1160 0 1 {name=l2540_1160 sig_type=std_logic lab=dac_3}
N 2540 1250 2540 1280 {lab=dump}
C {devices/lab_pin.sym} 2540 1280 0 1 {name=l2540_1280 sig_type=std_logic lab=dump}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1100 0 0 {name=MU4 l=1u w=3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
N 2780 1100 2750 1100 {lab=vg}
C {devices/lab_pin.sym} 2750 1100 0 0 {name=l2750_1100 sig_type=std_logic lab=vg}
N 2820 1100 2870 1100 {lab=vdd}
C {devices/lab_pin.sym} 2870 1100 0 1 {name=l2870_1100 sig_type=std_logic lab=vdd}
N 2820 1070 2820 1040 {lab=vdd}
C {devices/lab_pin.sym} 2820 1040 0 1 {name=l2820_1040 sig_type=std_logic lab=vdd}
N 2820 1130 2820 1160 {lab=dac_4}
C {devices/lab_pin.sym} 2820 1160 0 1 {name=l2820_1160 sig_type=std_logic lab=dac_4}
N 2820 1160 2820 1190 {lab=dac_4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1220 0 0 {name=MSW4 l=0.13u w=6.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2780 1220 2750 1220 {lab=codeb_4}
C {devices/lab_pin.sym} 2750 1220 0 0 {name=l2750_1220 sig_type=std_logic lab=codeb_4}
N 2820 1220 2870 1220 {lab=vdd}
C {devices/lab_pin.sym} 2870 1220 0 1 {name=l2870_1220 sig_type=std_logic lab=vdd}
N 2820 1250 2820 1280 {lab=vr}
C {devices/lab_pin.sym} 2820 1280 0 1 {name=l2820_1280 sig_type=std_logic lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1220 0 0 {name=MSD4 l=0.13u w=6.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3060 1220 3030 1220 {lab=code_4}
C {devices/lab_pin.sym} 3030 1220 0 0 {name=l3030_1220 sig_type=std_logic lab=code_4}
N 3100 1220 3150 1220 {lab=vdd}
C {devices/lab_pin.sym} 3150 1220 0 1 {name=l3150_1220 sig_type=std_logic lab=vdd}
N 3100 1190 3100 1160 {lab=dac_4}
C {devices/lab_pin.sym} 3100 1160 0 1 {name=l3100_1160 sig_type=std_logic lab=dac_4}
N 3100 1250 3100 1280 {lab=dump}
C {devices/lab_pin.sym} 3100 1280 0 1 {name=l3100_1280 sig_type=std_logic lab=dump}
T {dump load} 3260 1000 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1100 0 0 {name=MDN l=0.5u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3340 1100 3310 1100 {lab=dump}
C {devices/lab_pin.sym} 3310 1100 0 0 {name=l3310_1100 sig_type=std_logic lab=dump}
N 3380 1100 3430 1100 {lab=vss}
C {devices/lab_pin.sym} 3430 1100 0 1 {name=l3430_1100 sig_type=std_logic lab=vss}
N 3380 1070 3380 1040 {lab=dump}
C {devices/lab_pin.sym} 3380 1040 0 1 {name=l3380_1040 sig_type=std_logic lab=dump}
N 3380 1130 3380 1160 {lab=vss}
C {devices/lab_pin.sym} 3380 1160 0 1 {name=l3380_1160 sig_type=std_logic lab=vss}
T {bias filter of two rc sections, pmos gate capacitor, and supply decoupling} 3540 1000 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 3640 1100 0 0 {name=RF1 w=2u l=2.1u model=rppd body=vss spiceprefix=X b=0 m=1}
N 3640 1070 3640 1040 {lab=vbias}
C {devices/lab_pin.sym} 3640 1040 0 1 {name=l3640_1040 sig_type=std_logic lab=vbias}
N 3640 1130 3640 1160 {lab=vf}
C {devices/lab_pin.sym} 3640 1160 0 1 {name=l3640_1160 sig_type=std_logic lab=vf}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 1100 0 0 {name=MCF l=0.6u w=499.5u ng=27 m=2 model=sg13_lv_pmos spiceprefix=X}
N 3900 1100 3870 1100 {lab=vf}
C {devices/lab_pin.sym} 3870 1100 0 0 {name=l3870_1100 sig_type=std_logic lab=vf}
N 3940 1100 3990 1100 {lab=vdd}
C {devices/lab_pin.sym} 3990 1100 0 1 {name=l3990_1100 sig_type=std_logic lab=vdd}
N 3940 1070 3940 1040 {lab=vdd}
C {devices/lab_pin.sym} 3940 1040 0 1 {name=l3940_1040 sig_type=std_logic lab=vdd}
N 3940 1130 3940 1160 {lab=vdd}
C {devices/lab_pin.sym} 3940 1160 0 1 {name=l3940_1160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 4200 1100 0 0 {name=RF2 w=1u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N 4200 1070 4200 1040 {lab=vf}
C {devices/lab_pin.sym} 4200 1040 0 1 {name=l4200_1040 sig_type=std_logic lab=vf}
N 4200 1130 4200 1160 {lab=vg}
C {devices/lab_pin.sym} 4200 1160 0 1 {name=l4200_1160 sig_type=std_logic lab=vg}
C {sg13g2_pr/cap_cmim.sym} 4480 1100 0 0 {name=CD model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
N 4480 1070 4480 1040 {lab=vr}
C {devices/lab_pin.sym} 4480 1040 0 1 {name=l4480_1040 sig_type=std_logic lab=vr}
N 4480 1130 4480 1160 {lab=vss}
C {devices/lab_pin.sym} 4480 1160 0 1 {name=l4480_1160 sig_type=std_logic lab=vss}
T {dac dummies, one at each end of every dac row} 4660 1000 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 1100 0 0 {name=MDUMMY l=1u w=3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 4740 1100 4710 1100 {lab=vdd}
C {devices/lab_pin.sym} 4710 1100 0 0 {name=l4710_1100 sig_type=std_logic lab=vdd}
N 4780 1100 4830 1100 {lab=vdd}
C {devices/lab_pin.sym} 4830 1100 0 1 {name=l4830_1100 sig_type=std_logic lab=vdd}
N 4780 1070 4780 1040 {lab=vdd}
C {devices/lab_pin.sym} 4780 1040 0 1 {name=l4780_1040 sig_type=std_logic lab=vdd}
N 4780 1130 4780 1160 {lab=vdd}
C {devices/lab_pin.sym} 4780 1160 0 1 {name=l4780_1160 sig_type=std_logic lab=vdd}
T {capacitor bank on n_0, off units float on the switch leakage} -100 1500 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MBS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 1600 -50 1600 {lab=ccb_0}
C {devices/lab_pin.sym} -50 1600 0 0 {name=lm50_1600 sig_type=std_logic lab=ccb_0}
N 20 1600 70 1600 {lab=vdd}
C {devices/lab_pin.sym} 70 1600 0 1 {name=l70_1600 sig_type=std_logic lab=vdd}
N 20 1570 20 1540 {lab=x_0}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l20_1540 sig_type=std_logic lab=x_0}
N 20 1630 20 1660 {lab=avg}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l20_1660 sig_type=std_logic lab=avg}
C {sg13g2_pr/cap_cmim.sym} 280 1630 0 0 {name=CB0[0:0] model=cap_cmim w=2.04u l=2.04u m=1 spiceprefix=X}
N 280 1600 280 1570 {lab=x_0}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l280_1570 sig_type=std_logic lab=x_0}
N 280 1660 280 1690 {lab=n_0}
C {devices/lab_pin.sym} 280 1690 0 1 {name=l280_1690 sig_type=std_logic lab=n_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1600 0 0 {name=MBS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 1600 510 1600 {lab=ccb_1}
C {devices/lab_pin.sym} 510 1600 0 0 {name=l510_1600 sig_type=std_logic lab=ccb_1}
N 580 1600 630 1600 {lab=vdd}
C {devices/lab_pin.sym} 630 1600 0 1 {name=l630_1600 sig_type=std_logic lab=vdd}
N 580 1570 580 1540 {lab=x_1}
C {devices/lab_pin.sym} 580 1540 0 1 {name=l580_1540 sig_type=std_logic lab=x_1}
N 580 1630 580 1660 {lab=avg}
C {devices/lab_pin.sym} 580 1660 0 1 {name=l580_1660 sig_type=std_logic lab=avg}
C {sg13g2_pr/cap_cmim.sym} 840 1630 0 0 {name=CB1[1:0] model=cap_cmim w=2.04u l=2.04u m=1 spiceprefix=X}
N 840 1600 840 1570 {lab=x_1}
C {devices/lab_pin.sym} 840 1570 0 1 {name=l840_1570 sig_type=std_logic lab=x_1}
N 840 1660 840 1690 {lab=n_0}
C {devices/lab_pin.sym} 840 1690 0 1 {name=l840_1690 sig_type=std_logic lab=n_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1600 0 0 {name=MBS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 1600 1070 1600 {lab=ccb_2}
C {devices/lab_pin.sym} 1070 1600 0 0 {name=l1070_1600 sig_type=std_logic lab=ccb_2}
N 1140 1600 1190 1600 {lab=vdd}
C {devices/lab_pin.sym} 1190 1600 0 1 {name=l1190_1600 sig_type=std_logic lab=vdd}
N 1140 1570 1140 1540 {lab=x_2}
C {devices/lab_pin.sym} 1140 1540 0 1 {name=l1140_1540 sig_type=std_logic lab=x_2}
N 1140 1630 1140 1660 {lab=avg}
C {devices/lab_pin.sym} 1140 1660 0 1 {name=l1140_1660 sig_type=std_logic lab=avg}
C {sg13g2_pr/cap_cmim.sym} 1400 1630 0 0 {name=CB2[3:0] model=cap_cmim w=2.04u l=2.04u m=1 spiceprefix=X}
N 1400 1600 1400 1570 {lab=x_2}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l1400_1570 sig_type=std_logic lab=x_2}
N 1400 1660 1400 1690 {lab=n_0}
C {devices/lab_pin.sym} 1400 1690 0 1 {name=l1400_1690 sig_type=std_logic lab=n_0}

T {parking load} 1580 1500 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1600 0 0 {name=MPS l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1660 1600 1630 1600 {lab=trig}
C {devices/lab_pin.sym} 1630 1600 0 0 {name=l1630_1600 sig_type=std_logic lab=trig}
N 1700 1600 1750 1600 {lab=vr}
C {devices/lab_pin.sym} 1750 1600 0 1 {name=l1750_1600 sig_type=std_logic lab=vr}
N 1700 1570 1700 1540 {lab=vr}
C {devices/lab_pin.sym} 1700 1540 0 1 {name=l1700_1540 sig_type=std_logic lab=vr}
N 1700 1630 1700 1660 {lab=pk}
C {devices/lab_pin.sym} 1700 1660 0 1 {name=l1700_1660 sig_type=std_logic lab=pk}
N 1700 1660 1700 1690 {lab=pk}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1720 0 0 {name=MPN l=0.35u w=1.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 1720 1630 1720 {lab=pk}
C {devices/lab_pin.sym} 1630 1720 0 0 {name=l1630_1720 sig_type=std_logic lab=pk}
N 1700 1720 1750 1720 {lab=vss}
C {devices/lab_pin.sym} 1750 1720 0 1 {name=l1750_1720 sig_type=std_logic lab=vss}
N 1700 1750 1700 1780 {lab=vss}
C {devices/lab_pin.sym} 1700 1780 0 1 {name=l1700_1780 sig_type=std_logic lab=vss}
T {Written by `python3 -m caslock schematic` from design/sizes.toml.
Do not edit by hand; change the template or the sizes and rerun.} -760 -300 0 0 0.6 0.6 {layer=7}
