* fcode: frequency of every ring of osc_array against code, coupling off, codes 0 to 20 on all
* rings together, one transient a code. Each run starts from the operating point with trig low,
* so every vr sits on its parking load; trig rises at 1 ns and the rings run to 8 ns. Every ring
* starts from the ic state of fcode_cell, so the rings switch together and share the supply's
* ripple; the time step is at most 20 ps, which read f(10) 0.05% low against 2 ps in a probe at tt.
* caslock.measure reads the waveforms.

.param code = 0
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
* controls: trig rises at 1 ns; code bits shared by every ring; ic of fcode_cell; cc all off
Vtrig trig 0 pwl(0 0 1n 0 1.02n {vdd})
Vc0 code_0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vc1 code_1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 code_2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 code_3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 code_4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vic0 ic_0 0 {vdd}
Vic1 ic_1 0 0
Vic2 ic_2 0 {vdd}
Vcc0 cc_0 0 0
Vcc1 cc_1 0 0
Vcc2 cc_2 0 0

Xdut vdd_c 0 iref code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0
+ code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4
+ code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3
+ code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2
+ code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1
+ code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0
+ code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4
+ code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3
+ code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2 code_3 code_4 code_0 code_1 code_2
+ code_3 code_4 code_0 code_1 code_2 code_3 code_4 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 ic_0
+ ic_1 ic_2 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 ic_0 ic_1
+ ic_2 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2
+ ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 ic_0
+ ic_1 ic_2 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 ic_0 ic_1 ic_2 cc_0 cc_1 cc_2 trig avg avg_bias osc_array

.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  alterparam code = $k
  reset
  tran 20p 8n
  wrdata code_{$k}.txt v(xdut.x0.n_0) v(xdut.x1.n_0) v(xdut.x2.n_0) v(xdut.x3.n_0) v(xdut.x4.n_0) v(xdut.x5.n_0) v(xdut.x6.n_0) v(xdut.x7.n_0) v(xdut.x8.n_0) v(xdut.x9.n_0) v(xdut.x10.n_0) v(xdut.x11.n_0) v(xdut.x12.n_0) v(xdut.x13.n_0) v(xdut.x14.n_0) v(xdut.x15.n_0) v(xdut.x16.n_0) v(xdut.x17.n_0) v(xdut.x18.n_0) v(xdut.x19.n_0) v(xdut.x20.n_0) v(xdut.x21.n_0) v(xdut.x22.n_0) v(xdut.x23.n_0) v(xdut.x24.n_0) v(xdut.x25.n_0)
  destroy all
end
.endc
.end
