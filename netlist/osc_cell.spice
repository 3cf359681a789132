* osc_cell, written by xschem/netlist.sh (make netlist) from xschem/osc_cell.sch
.subckt osc_cell vdd vss vbias avg trig code_0 code_1 code_2 code_3 code_4 ic_0 ic_1 ic_2 cc_0 cc_1 cc_2
*.iopin vdd
*.iopin vss
*.ipin vbias
*.iopin avg
*.ipin trig
*.ipin code_0
*.ipin code_1
*.ipin code_2
*.ipin code_3
*.ipin code_4
*.ipin ic_0
*.ipin ic_1
*.ipin ic_2
*.ipin cc_0
*.ipin cc_1
*.ipin cc_2
XMTRIGP trigb trig vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMTRIGN trigb trig vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMCODE0P codeb_0 code_0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMCODE0N codeb_0 code_0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCODE1P codeb_1 code_1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMCODE1N codeb_1 code_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCODE2P codeb_2 code_2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMCODE2N codeb_2 code_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCODE3P codeb_3 code_3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMCODE3N codeb_3 code_3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCODE4P codeb_4 code_4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMCODE4N codeb_4 code_4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCC0P ccb_0 cc_0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMCC0N ccb_0 cc_0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCC1P ccb_1 cc_1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMCC1N ccb_1 cc_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCC2P ccb_2 cc_2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMCC2N ccb_2 cc_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIC0P icb_0 ic_0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIC0N icb_0 ic_0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIC1P icb_1 ic_1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIC1N icb_1 ic_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIC2P icb_2 ic_2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIC2N icb_2 ic_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMRP0 o_0 n_0 vr vr sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XMRN0 o_0 n_0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMGN0 o_0 trig n_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMGP0 o_0 trigb n_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMTPE0 tp_0 trig vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMTPD0 n_0 icb_0 tp_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMTND0 n_0 icb_0 tn_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMTNE0 tn_0 trigb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMRP1 o_1 n_1 vr vr sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XMRN1 o_1 n_1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMGN1 o_1 trig n_2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMGP1 o_1 trigb n_2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMTPE1 tp_1 trig vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMTPD1 n_1 icb_1 tp_1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMTND1 n_1 icb_1 tn_1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMTNE1 tn_1 trigb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMRP2 o_2 n_2 vr vr sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XMRN2 o_2 n_2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMGN2 o_2 trig n_0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMGP2 o_2 trigb n_0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMTPE2 tp_2 trig vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMTPD2 n_2 icb_2 tp_2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMTND2 n_2 icb_2 tn_2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMTNE2 tn_2 trigb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMUbase vr vg vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=58
XMU0 dac_0 vg vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=1
XMSW0 vr codeb_0 dac_0 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMSD0 dump code_0 dac_0 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMU1 dac_1 vg vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=2
XMSW1 vr codeb_1 dac_1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMSD1 dump code_1 dac_1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMU2 dac_2 vg vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=4
XMSW2 vr codeb_2 dac_2 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XMSD2 dump code_2 dac_2 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XMU3 dac_3 vg vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=8
XMSW3 vr codeb_3 dac_3 vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 m=1
XMSD3 dump code_3 dac_3 vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 m=1
XMU4 dac_4 vg vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=16
XMSW4 vr codeb_4 dac_4 vdd sg13_lv_pmos w=6.4u l=0.13u ng=2 m=1
XMSD4 dump code_4 dac_4 vdd sg13_lv_pmos w=6.4u l=0.13u ng=2 m=1
XMDN dump dump vss vss sg13_lv_nmos w=1.05u l=0.5u ng=1 m=1
XRF1 vbias vf vss rppd w=2u l=2.1u m=1 b=0
XMCF vdd vf vdd vdd sg13_lv_pmos w=499.5u l=0.6u ng=27 m=2
XRF2 vf vg vss rppd w=1u l=3.5u m=1 b=0
XCD vr vss cap_cmim w=17u l=17u m=1
XMDUMMY vdd vdd vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=8
XMBS0 avg ccb_0 x_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XCB0[0] x_0 n_0 cap_cmim w=2.04u l=2.04u m=1
XMBS1 avg ccb_1 x_1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XCB1[1] x_1 n_0 cap_cmim w=2.04u l=2.04u m=1
XCB1[0] x_1 n_0 cap_cmim w=2.04u l=2.04u m=1
XMBS2 avg ccb_2 x_2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XCB2[3] x_2 n_0 cap_cmim w=2.04u l=2.04u m=1
XCB2[2] x_2 n_0 cap_cmim w=2.04u l=2.04u m=1
XCB2[1] x_2 n_0 cap_cmim w=2.04u l=2.04u m=1
XCB2[0] x_2 n_0 cap_cmim w=2.04u l=2.04u m=1
XMPS pk trig vr vr sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMPN pk pk vss vss sg13_lv_nmos w=1.65u l=0.35u ng=1 m=1
.ends
.end
