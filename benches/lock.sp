* lock: osc_array at equal codes (10) and mid coupling (code 4) from the spread ic placement of
* benches/array_ic.inc. Both runs start from the operating point with trig low. The lock run:
* trig rises at 1 ns, stays high for 30 ns and falls at 31 ns, and the run ends at 32 ns. The
* averager's return within t_rest is left to the dom bench's second inference.
* The free run: the same start with the averager held by 1 nF, so that the banks load n_0 as in
* the lock run but couple nothing, to 8 ns; it gives each ring's own frequency and starting phase
* in this sample for the phase model. The time step is at most 20 ps. caslock.lock reads the
* waveforms.

.param cstiff = 1e-18
* package: 1 nF on the board, then 0.2 ohm and 0.5 nH of bond wire to the array's vdd
Vsup vboard 0 {vdd}
Cboard vboard 0 1n
Rpkg vboard vpkg 0.2
Lpkg vpkg vdd_c 0.5n
* reference current into the array's bias generator (benches/array.inc gives the cell's iref)
.include $ROOT/benches/array.inc
Iref iref 0 {iref}
* the averager's bias node, which peak_det is to make: a stand-in 0.1 V below vdd behind 1 kohm,
* decoupled to vdd by 20 pF for the release step's charge
Eavgb avgb_src 0 vdd_c 0 1
Vavgb avgb_src avgb_ref 0.1
Ravgb avgb_ref avg_bias 1k
Cavgb avg_bias vdd_c 20p
* KLU solves the 26 cells' operating point in a third of the time of the default solver, and the
* ideal sources that drive the cells' gates carry currents of pA, which do not converge to the
* default abstol of 1 pA at the first time steps; 0.1 nA is far below any current measured here
.options klu abstol=1e-10
* the averager held stiff in the free run only
Cstiff avg 0 {cstiff}
* controls: trig high from 1 ns to 31 ns; code 10 on every ring; coupling code 4
Vtrig trig 0 pwl(0 0 1n 0 1.02n {vdd} 31n {vdd} 31.02n 0)
Vc0 code_0 0 0
Vc1 code_1 0 {vdd}
Vc2 code_2 0 0
Vc3 code_3 0 {vdd}
Vc4 code_4 0 0
Vcc0 cc_0 0 0
Vcc1 cc_1 0 0
Vcc2 cc_2 0 {vdd}
.include $ROOT/benches/array_ic.inc

Xdut vdd_c 0 iref code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0
+ code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4
+ code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3
+ code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2
+ code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1
+ code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0
+ code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4
+ code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3
+ code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2
+ code_3 code_4 code_0 code_1 code_2 code_3 code_4 ic0_0 ic0_1 ic0_2 ic1_0 ic1_1 ic1_2 ic2_0 ic2_1
+ ic2_2 ic3_0 ic3_1 ic3_2 ic4_0 ic4_1 ic4_2 ic5_0 ic5_1 ic5_2 ic6_0 ic6_1 ic6_2 ic7_0 ic7_1 ic7_2
+ ic8_0 ic8_1 ic8_2 ic9_0 ic9_1 ic9_2 ic10_0 ic10_1 ic10_2 ic11_0 ic11_1 ic11_2 ic12_0 ic12_1 ic12_2
+ ic13_0 ic13_1 ic13_2 ic14_0 ic14_1 ic14_2 ic15_0 ic15_1 ic15_2 ic16_0 ic16_1 ic16_2 ic17_0 ic17_1
+ ic17_2 ic18_0 ic18_1 ic18_2 ic19_0 ic19_1 ic19_2 ic20_0 ic20_1 ic20_2 ic21_0 ic21_1 ic21_2 ic22_0
+ ic22_1 ic22_2 ic23_0 ic23_1 ic23_2 ic24_0 ic24_1 ic24_2 ic25_0 ic25_1 ic25_2 cc_0 cc_1 cc_2 trig
+ avg avg_bias osc_array

.control
set wr_singlescale
set wr_vecnames
tran 20p 32n
wrdata lock.txt v(avg) v(avg_bias) v(xdut.x0.n_0) v(xdut.x1.n_0) v(xdut.x2.n_0) v(xdut.x3.n_0) v(xdut.x4.n_0) v(xdut.x5.n_0) v(xdut.x6.n_0) v(xdut.x7.n_0) v(xdut.x8.n_0) v(xdut.x9.n_0) v(xdut.x10.n_0) v(xdut.x11.n_0) v(xdut.x12.n_0) v(xdut.x13.n_0) v(xdut.x14.n_0) v(xdut.x15.n_0) v(xdut.x16.n_0) v(xdut.x17.n_0) v(xdut.x18.n_0) v(xdut.x19.n_0) v(xdut.x20.n_0) v(xdut.x21.n_0) v(xdut.x22.n_0) v(xdut.x23.n_0) v(xdut.x24.n_0) v(xdut.x25.n_0) v(xdut.x0.vr) v(xdut.x1.vr) v(xdut.x2.vr) v(xdut.x3.vr) v(xdut.x4.vr) v(xdut.x5.vr) v(xdut.x6.vr) v(xdut.x7.vr) v(xdut.x8.vr) v(xdut.x9.vr) v(xdut.x10.vr) v(xdut.x11.vr) v(xdut.x12.vr) v(xdut.x13.vr) v(xdut.x14.vr) v(xdut.x15.vr) v(xdut.x16.vr) v(xdut.x17.vr) v(xdut.x18.vr) v(xdut.x19.vr) v(xdut.x20.vr) v(xdut.x21.vr) v(xdut.x22.vr) v(xdut.x23.vr) v(xdut.x24.vr) v(xdut.x25.vr)
destroy all
alterparam cstiff = 1e-9
reset
tran 20p 8n
wrdata free.txt v(xdut.x0.n_0) v(xdut.x1.n_0) v(xdut.x2.n_0) v(xdut.x3.n_0) v(xdut.x4.n_0) v(xdut.x5.n_0) v(xdut.x6.n_0) v(xdut.x7.n_0) v(xdut.x8.n_0) v(xdut.x9.n_0) v(xdut.x10.n_0) v(xdut.x11.n_0) v(xdut.x12.n_0) v(xdut.x13.n_0) v(xdut.x14.n_0) v(xdut.x15.n_0) v(xdut.x16.n_0) v(xdut.x17.n_0) v(xdut.x18.n_0) v(xdut.x19.n_0) v(xdut.x20.n_0) v(xdut.x21.n_0) v(xdut.x22.n_0) v(xdut.x23.n_0) v(xdut.x24.n_0) v(xdut.x25.n_0)
destroy all
.endc
.end
