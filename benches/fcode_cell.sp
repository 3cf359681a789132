* fcode_cell: frequency of one osc_cell against code, codes 0 to 20, one transient per code
* Each run starts from the operating point with trig low, so vr sits on the parking load;
* trig rises at 1 ns and the ring runs to 10 ns. caslock.measure reads the waveforms. The step is
* at most 10 ps, the largest that keeps every figure (doc/ci.rst, section Time steps).

.param code = 0
* package: 1 nF on the board, then 0.2 ohm and 0.5 nH of bond wire to the cell's vdd
Vsup vboard 0 {vdd}
Cboard vboard 0 1n
Rpkg vboard vpkg 0.2
Lpkg vpkg vdd_c 0.5n
* shared bias line: iref into a diode of DAC units (benches/bias.inc); the bias line has its own wire
.include $ROOT/benches/bias.inc
Rbias vbias_d vbias 100
* averager stand-in: 20 kohm to 1.1 V with 0.4 pF (the coupling bank is off here)
Vavg vavg_ref 0 1.1
Ravg vavg_ref avg 20k
Cavg avg 0 0.4p
* controls: trig rises at 1 ns; code bits and ic from ideal sources, cc all off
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

Xdut vdd_c 0 vbias avg trig code_0 code_1 code_2 code_3 code_4 ic_0 ic_1 ic_2 cc_0 cc_1 cc_2 osc_cell

.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  alterparam code = $k
  reset
  tran 10p 10n
  wrdata code_{$k}.txt v(xdut.n_0) v(xdut.vr) v(xdut.dump) v(vdd_c)
  destroy all
end
.endc
.end
