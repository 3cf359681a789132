* ic bits of the spread start: ring k takes state s of [placement] lock_states, stage b
* high where bit b of s is set (ic_0 is bit 0)
* Written by `python3 -m caslock schematic` from design/sizes.toml; do not edit by hand.
Vic0_0 ic0_0 0 {vdd*1}
Vic0_1 ic0_1 0 {vdd*0}
Vic0_2 ic0_2 0 {vdd*1}
Vic1_0 ic1_0 0 {vdd*0}
Vic1_1 ic1_1 0 {vdd*0}
Vic1_2 ic1_2 0 {vdd*1}
Vic2_0 ic2_0 0 {vdd*0}
Vic2_1 ic2_1 0 {vdd*1}
Vic2_2 ic2_2 0 {vdd*1}
Vic3_0 ic3_0 0 {vdd*0}
Vic3_1 ic3_1 0 {vdd*1}
Vic3_2 ic3_2 0 {vdd*0}
Vic4_0 ic4_0 0 {vdd*1}
Vic4_1 ic4_1 0 {vdd*1}
Vic4_2 ic4_2 0 {vdd*0}
Vic5_0 ic5_0 0 {vdd*1}
Vic5_1 ic5_1 0 {vdd*0}
Vic5_2 ic5_2 0 {vdd*0}
Vic6_0 ic6_0 0 {vdd*1}
Vic6_1 ic6_1 0 {vdd*0}
Vic6_2 ic6_2 0 {vdd*1}
Vic7_0 ic7_0 0 {vdd*0}
Vic7_1 ic7_1 0 {vdd*0}
Vic7_2 ic7_2 0 {vdd*1}
Vic8_0 ic8_0 0 {vdd*0}
Vic8_1 ic8_1 0 {vdd*1}
Vic8_2 ic8_2 0 {vdd*1}
Vic9_0 ic9_0 0 {vdd*0}
Vic9_1 ic9_1 0 {vdd*1}
Vic9_2 ic9_2 0 {vdd*0}
Vic10_0 ic10_0 0 {vdd*1}
Vic10_1 ic10_1 0 {vdd*1}
Vic10_2 ic10_2 0 {vdd*0}
Vic11_0 ic11_0 0 {vdd*1}
Vic11_1 ic11_1 0 {vdd*0}
Vic11_2 ic11_2 0 {vdd*0}
Vic12_0 ic12_0 0 {vdd*1}
Vic12_1 ic12_1 0 {vdd*0}
Vic12_2 ic12_2 0 {vdd*1}
Vic13_0 ic13_0 0 {vdd*0}
Vic13_1 ic13_1 0 {vdd*0}
Vic13_2 ic13_2 0 {vdd*1}
Vic14_0 ic14_0 0 {vdd*0}
Vic14_1 ic14_1 0 {vdd*1}
Vic14_2 ic14_2 0 {vdd*1}
Vic15_0 ic15_0 0 {vdd*0}
Vic15_1 ic15_1 0 {vdd*1}
Vic15_2 ic15_2 0 {vdd*0}
Vic16_0 ic16_0 0 {vdd*1}
Vic16_1 ic16_1 0 {vdd*1}
Vic16_2 ic16_2 0 {vdd*0}
Vic17_0 ic17_0 0 {vdd*1}
Vic17_1 ic17_1 0 {vdd*0}
Vic17_2 ic17_2 0 {vdd*0}
Vic18_0 ic18_0 0 {vdd*1}
Vic18_1 ic18_1 0 {vdd*0}
Vic18_2 ic18_2 0 {vdd*1}
Vic19_0 ic19_0 0 {vdd*0}
Vic19_1 ic19_1 0 {vdd*0}
Vic19_2 ic19_2 0 {vdd*1}
Vic20_0 ic20_0 0 {vdd*0}
Vic20_1 ic20_1 0 {vdd*1}
Vic20_2 ic20_2 0 {vdd*1}
Vic21_0 ic21_0 0 {vdd*0}
Vic21_1 ic21_1 0 {vdd*1}
Vic21_2 ic21_2 0 {vdd*0}
Vic22_0 ic22_0 0 {vdd*1}
Vic22_1 ic22_1 0 {vdd*1}
Vic22_2 ic22_2 0 {vdd*0}
Vic23_0 ic23_0 0 {vdd*1}
Vic23_1 ic23_1 0 {vdd*0}
Vic23_2 ic23_2 0 {vdd*0}
Vic24_0 ic24_0 0 {vdd*1}
Vic24_1 ic24_1 0 {vdd*0}
Vic24_2 ic24_2 0 {vdd*1}
Vic25_0 ic25_0 0 {vdd*0}
Vic25_1 ic25_1 0 {vdd*0}
Vic25_2 ic25_2 0 {vdd*1}
