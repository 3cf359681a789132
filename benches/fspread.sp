* fspread: frequency of one osc_cell at code 10, one mismatch sample a run
* the same testbench as fcode_cell, with the code held at 10

.param code = 10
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
* 10 ps step: the spread over 40 samples at tt moved from 0.005678 at 2 ps to 0.005673
* (doc/ci.rst, section Time steps)
tran 10p 10n
wrdata code_10.txt v(xdut.n_0) v(xdut.vr)
.endc
.end
