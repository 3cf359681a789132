* phases_cell: the phase at which each of the six ic states starts the ring, at every coupling code
* the fcode_cell testbench at code 10; each run starts from the operating point with trig low,
* trig rises at 1 ns and the ring runs to 8 ns

.param state = 5
.param coupling = 0
.param code = 10
* package: 1 nF on the board, then 0.2 ohm and 0.5 nH of bond wire to the cell's vdd
Vsup vboard 0 {vdd}
Cboard vboard 0 1n
Rpkg vboard vpkg 0.2
Lpkg vpkg vdd_c 0.5n
* shared bias line: iref into a diode of DAC units (benches/bias.inc); the bias line has its own wire
.include $ROOT/benches/bias.inc
Rbias vbias_d vbias 100
* averager stand-in: 20 kohm to 1.1 V with 0.4 pF
Vavg vavg_ref 0 1.1
Ravg vavg_ref avg 20k
Cavg avg 0 0.4p
* controls: trig rises at 1 ns; code, coupling and the ic bits of the state (ic_0 is bit 0)
Vtrig trig 0 pwl(0 0 1n 0 1.02n {vdd})
Vc0 code_0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vc1 code_1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 code_2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 code_3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 code_4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vic0 ic_0 0 {vdd*(floor(state/1)-2*floor(state/2))}
Vic1 ic_1 0 {vdd*(floor(state/2)-2*floor(state/4))}
Vic2 ic_2 0 {vdd*(floor(state/4)-2*floor(state/8))}
Vcc0 cc_0 0 {vdd*(floor(coupling/1)-2*floor(coupling/2))}
Vcc1 cc_1 0 {vdd*(floor(coupling/2)-2*floor(coupling/4))}
Vcc2 cc_2 0 {vdd*(floor(coupling/4)-2*floor(coupling/8))}

Xdut vdd_c 0 vbias avg trig code_0 code_1 code_2 code_3 code_4 ic_0 ic_1 ic_2 cc_0 cc_1 cc_2 osc_cell

.control
set wr_singlescale
set wr_vecnames
foreach c 0 1 2 3 4 5 6 7
  alterparam coupling = $c
  foreach s 1 2 3 4 5 6
    alterparam state = $s
    reset
    tran 2p 8n
    wrdata phase_cc{$c}_state{$s}.txt v(xdut.n_0) v(xdut.vr) v(avg)
    destroy all
  end
end
.endc
.end
