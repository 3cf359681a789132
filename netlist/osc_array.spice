* osc_array, written by xschem/netlist.sh (make netlist) from xschem/osc_array.sch
.subckt osc_array vdd vss iref code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1
+ code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4 code4_0 code4_1 code4_2 code4_3 code4_4 code5_0 code5_1 code5_2 code5_3
+ code5_4 code6_0 code6_1 code6_2 code6_3 code6_4 code7_0 code7_1 code7_2 code7_3 code7_4 code8_0 code8_1 code8_2 code8_3 code8_4 code9_0
+ code9_1 code9_2 code9_3 code9_4 code10_0 code10_1 code10_2 code10_3 code10_4 code11_0 code11_1 code11_2 code11_3 code11_4 code12_0
+ code12_1 code12_2 code12_3 code12_4 code13_0 code13_1 code13_2 code13_3 code13_4 code14_0 code14_1 code14_2 code14_3 code14_4 code15_0
+ code15_1 code15_2 code15_3 code15_4 code16_0 code16_1 code16_2 code16_3 code16_4 code17_0 code17_1 code17_2 code17_3 code17_4 code18_0
+ code18_1 code18_2 code18_3 code18_4 code19_0 code19_1 code19_2 code19_3 code19_4 code20_0 code20_1 code20_2 code20_3 code20_4 code21_0
+ code21_1 code21_2 code21_3 code21_4 code22_0 code22_1 code22_2 code22_3 code22_4 code23_0 code23_1 code23_2 code23_3 code23_4 code24_0
+ code24_1 code24_2 code24_3 code24_4 code25_0 code25_1 code25_2 code25_3 code25_4 ic0_0 ic0_1 ic0_2 ic1_0 ic1_1 ic1_2 ic2_0 ic2_1 ic2_2
+ ic3_0 ic3_1 ic3_2 ic4_0 ic4_1 ic4_2 ic5_0 ic5_1 ic5_2 ic6_0 ic6_1 ic6_2 ic7_0 ic7_1 ic7_2 ic8_0 ic8_1 ic8_2 ic9_0 ic9_1 ic9_2 ic10_0
+ ic10_1 ic10_2 ic11_0 ic11_1 ic11_2 ic12_0 ic12_1 ic12_2 ic13_0 ic13_1 ic13_2 ic14_0 ic14_1 ic14_2 ic15_0 ic15_1 ic15_2 ic16_0 ic16_1
+ ic16_2 ic17_0 ic17_1 ic17_2 ic18_0 ic18_1 ic18_2 ic19_0 ic19_1 ic19_2 ic20_0 ic20_1 ic20_2 ic21_0 ic21_1 ic21_2 ic22_0 ic22_1 ic22_2
+ ic23_0 ic23_1 ic23_2 ic24_0 ic24_1 ic24_2 ic25_0 ic25_1 ic25_2 cc_0 cc_1 cc_2 trig avg avg_bias
*.iopin vdd
*.iopin vss
*.iopin iref
*.ipin code0_0
*.ipin code0_1
*.ipin code0_2
*.ipin code0_3
*.ipin code0_4
*.ipin code1_0
*.ipin code1_1
*.ipin code1_2
*.ipin code1_3
*.ipin code1_4
*.ipin code2_0
*.ipin code2_1
*.ipin code2_2
*.ipin code2_3
*.ipin code2_4
*.ipin code3_0
*.ipin code3_1
*.ipin code3_2
*.ipin code3_3
*.ipin code3_4
*.ipin code4_0
*.ipin code4_1
*.ipin code4_2
*.ipin code4_3
*.ipin code4_4
*.ipin code5_0
*.ipin code5_1
*.ipin code5_2
*.ipin code5_3
*.ipin code5_4
*.ipin code6_0
*.ipin code6_1
*.ipin code6_2
*.ipin code6_3
*.ipin code6_4
*.ipin code7_0
*.ipin code7_1
*.ipin code7_2
*.ipin code7_3
*.ipin code7_4
*.ipin code8_0
*.ipin code8_1
*.ipin code8_2
*.ipin code8_3
*.ipin code8_4
*.ipin code9_0
*.ipin code9_1
*.ipin code9_2
*.ipin code9_3
*.ipin code9_4
*.ipin code10_0
*.ipin code10_1
*.ipin code10_2
*.ipin code10_3
*.ipin code10_4
*.ipin code11_0
*.ipin code11_1
*.ipin code11_2
*.ipin code11_3
*.ipin code11_4
*.ipin code12_0
*.ipin code12_1
*.ipin code12_2
*.ipin code12_3
*.ipin code12_4
*.ipin code13_0
*.ipin code13_1
*.ipin code13_2
*.ipin code13_3
*.ipin code13_4
*.ipin code14_0
*.ipin code14_1
*.ipin code14_2
*.ipin code14_3
*.ipin code14_4
*.ipin code15_0
*.ipin code15_1
*.ipin code15_2
*.ipin code15_3
*.ipin code15_4
*.ipin code16_0
*.ipin code16_1
*.ipin code16_2
*.ipin code16_3
*.ipin code16_4
*.ipin code17_0
*.ipin code17_1
*.ipin code17_2
*.ipin code17_3
*.ipin code17_4
*.ipin code18_0
*.ipin code18_1
*.ipin code18_2
*.ipin code18_3
*.ipin code18_4
*.ipin code19_0
*.ipin code19_1
*.ipin code19_2
*.ipin code19_3
*.ipin code19_4
*.ipin code20_0
*.ipin code20_1
*.ipin code20_2
*.ipin code20_3
*.ipin code20_4
*.ipin code21_0
*.ipin code21_1
*.ipin code21_2
*.ipin code21_3
*.ipin code21_4
*.ipin code22_0
*.ipin code22_1
*.ipin code22_2
*.ipin code22_3
*.ipin code22_4
*.ipin code23_0
*.ipin code23_1
*.ipin code23_2
*.ipin code23_3
*.ipin code23_4
*.ipin code24_0
*.ipin code24_1
*.ipin code24_2
*.ipin code24_3
*.ipin code24_4
*.ipin code25_0
*.ipin code25_1
*.ipin code25_2
*.ipin code25_3
*.ipin code25_4
*.ipin ic0_0
*.ipin ic0_1
*.ipin ic0_2
*.ipin ic1_0
*.ipin ic1_1
*.ipin ic1_2
*.ipin ic2_0
*.ipin ic2_1
*.ipin ic2_2
*.ipin ic3_0
*.ipin ic3_1
*.ipin ic3_2
*.ipin ic4_0
*.ipin ic4_1
*.ipin ic4_2
*.ipin ic5_0
*.ipin ic5_1
*.ipin ic5_2
*.ipin ic6_0
*.ipin ic6_1
*.ipin ic6_2
*.ipin ic7_0
*.ipin ic7_1
*.ipin ic7_2
*.ipin ic8_0
*.ipin ic8_1
*.ipin ic8_2
*.ipin ic9_0
*.ipin ic9_1
*.ipin ic9_2
*.ipin ic10_0
*.ipin ic10_1
*.ipin ic10_2
*.ipin ic11_0
*.ipin ic11_1
*.ipin ic11_2
*.ipin ic12_0
*.ipin ic12_1
*.ipin ic12_2
*.ipin ic13_0
*.ipin ic13_1
*.ipin ic13_2
*.ipin ic14_0
*.ipin ic14_1
*.ipin ic14_2
*.ipin ic15_0
*.ipin ic15_1
*.ipin ic15_2
*.ipin ic16_0
*.ipin ic16_1
*.ipin ic16_2
*.ipin ic17_0
*.ipin ic17_1
*.ipin ic17_2
*.ipin ic18_0
*.ipin ic18_1
*.ipin ic18_2
*.ipin ic19_0
*.ipin ic19_1
*.ipin ic19_2
*.ipin ic20_0
*.ipin ic20_1
*.ipin ic20_2
*.ipin ic21_0
*.ipin ic21_1
*.ipin ic21_2
*.ipin ic22_0
*.ipin ic22_1
*.ipin ic22_2
*.ipin ic23_0
*.ipin ic23_1
*.ipin ic23_2
*.ipin ic24_0
*.ipin ic24_1
*.ipin ic24_2
*.ipin ic25_0
*.ipin ic25_1
*.ipin ic25_2
*.ipin cc_0
*.ipin cc_1
*.ipin cc_2
*.ipin trig
*.iopin avg
*.iopin avg_bias
XMBD[7] iref iref vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=1
XMBD[6] iref iref vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=1
XMBD[5] iref iref vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=1
XMBD[4] iref iref vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=1
XMBD[3] iref iref vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=1
XMBD[2] iref iref vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=1
XMBD[1] iref iref vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=1
XMBD[0] iref iref vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=1
XRAVG avg avg_bias vss rppd w=1u l=10.76u m=1 b=0
XMAVG avg trig avg_bias vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
x0 vdd vss iref avg trig code0_0 code0_1 code0_2 code0_3 code0_4 ic0_0 ic0_1 ic0_2 cc_0 cc_1 cc_2 osc_cell
x1 vdd vss iref avg trig code1_0 code1_1 code1_2 code1_3 code1_4 ic1_0 ic1_1 ic1_2 cc_0 cc_1 cc_2 osc_cell
x2 vdd vss iref avg trig code2_0 code2_1 code2_2 code2_3 code2_4 ic2_0 ic2_1 ic2_2 cc_0 cc_1 cc_2 osc_cell
x3 vdd vss iref avg trig code3_0 code3_1 code3_2 code3_3 code3_4 ic3_0 ic3_1 ic3_2 cc_0 cc_1 cc_2 osc_cell
x4 vdd vss iref avg trig code4_0 code4_1 code4_2 code4_3 code4_4 ic4_0 ic4_1 ic4_2 cc_0 cc_1 cc_2 osc_cell
x5 vdd vss iref avg trig code5_0 code5_1 code5_2 code5_3 code5_4 ic5_0 ic5_1 ic5_2 cc_0 cc_1 cc_2 osc_cell
x6 vdd vss iref avg trig code6_0 code6_1 code6_2 code6_3 code6_4 ic6_0 ic6_1 ic6_2 cc_0 cc_1 cc_2 osc_cell
x7 vdd vss iref avg trig code7_0 code7_1 code7_2 code7_3 code7_4 ic7_0 ic7_1 ic7_2 cc_0 cc_1 cc_2 osc_cell
x8 vdd vss iref avg trig code8_0 code8_1 code8_2 code8_3 code8_4 ic8_0 ic8_1 ic8_2 cc_0 cc_1 cc_2 osc_cell
x9 vdd vss iref avg trig code9_0 code9_1 code9_2 code9_3 code9_4 ic9_0 ic9_1 ic9_2 cc_0 cc_1 cc_2 osc_cell
x10 vdd vss iref avg trig code10_0 code10_1 code10_2 code10_3 code10_4 ic10_0 ic10_1 ic10_2 cc_0 cc_1 cc_2 osc_cell
x11 vdd vss iref avg trig code11_0 code11_1 code11_2 code11_3 code11_4 ic11_0 ic11_1 ic11_2 cc_0 cc_1 cc_2 osc_cell
x12 vdd vss iref avg trig code12_0 code12_1 code12_2 code12_3 code12_4 ic12_0 ic12_1 ic12_2 cc_0 cc_1 cc_2 osc_cell
x13 vdd vss iref avg trig code13_0 code13_1 code13_2 code13_3 code13_4 ic13_0 ic13_1 ic13_2 cc_0 cc_1 cc_2 osc_cell
x14 vdd vss iref avg trig code14_0 code14_1 code14_2 code14_3 code14_4 ic14_0 ic14_1 ic14_2 cc_0 cc_1 cc_2 osc_cell
x15 vdd vss iref avg trig code15_0 code15_1 code15_2 code15_3 code15_4 ic15_0 ic15_1 ic15_2 cc_0 cc_1 cc_2 osc_cell
x16 vdd vss iref avg trig code16_0 code16_1 code16_2 code16_3 code16_4 ic16_0 ic16_1 ic16_2 cc_0 cc_1 cc_2 osc_cell
x17 vdd vss iref avg trig code17_0 code17_1 code17_2 code17_3 code17_4 ic17_0 ic17_1 ic17_2 cc_0 cc_1 cc_2 osc_cell
x18 vdd vss iref avg trig code18_0 code18_1 code18_2 code18_3 code18_4 ic18_0 ic18_1 ic18_2 cc_0 cc_1 cc_2 osc_cell
x19 vdd vss iref avg trig code19_0 code19_1 code19_2 code19_3 code19_4 ic19_0 ic19_1 ic19_2 cc_0 cc_1 cc_2 osc_cell
x20 vdd vss iref avg trig code20_0 code20_1 code20_2 code20_3 code20_4 ic20_0 ic20_1 ic20_2 cc_0 cc_1 cc_2 osc_cell
x21 vdd vss iref avg trig code21_0 code21_1 code21_2 code21_3 code21_4 ic21_0 ic21_1 ic21_2 cc_0 cc_1 cc_2 osc_cell
x22 vdd vss iref avg trig code22_0 code22_1 code22_2 code22_3 code22_4 ic22_0 ic22_1 ic22_2 cc_0 cc_1 cc_2 osc_cell
x23 vdd vss iref avg trig code23_0 code23_1 code23_2 code23_3 code23_4 ic23_0 ic23_1 ic23_2 cc_0 cc_1 cc_2 osc_cell
x24 vdd vss iref avg trig code24_0 code24_1 code24_2 code24_3 code24_4 ic24_0 ic24_1 ic24_2 cc_0 cc_1 cc_2 osc_cell
x25 vdd vss iref avg trig code25_0 code25_1 code25_2 code25_3 code25_4 ic25_0 ic25_1 ic25_2 cc_0 cc_1 cc_2 osc_cell
.ends

* expanding   symbol:  osc_cell.sym # of pins=16

.end
