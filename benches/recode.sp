* recode: frequency of a second inference after a code change, against fresh starts at the same code
* Each run starts from the operating point with trig low. In a recode run the five code bits step
* as trig falls at 21 ns, and trig rises again at 41 ns. caslock.measure reads the waveforms.

.param code_first = 0
.param code_second = 31
* trig edges, with the minimum t_su and t_rest of 20 ns
.param edge = 20p
.param t_trig = 1n
.param t_fall = 21n
.param t_retrig = 41n
* code bit of weight 1, 2, 4, 8 or 16
.func bit(code, weight) = floor(code/weight) - 2*floor(code/(2*weight))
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
* trig: two inferences
Vtrig trig 0 pwl(0 0 {t_trig} 0 {t_trig+edge} {vdd} {t_fall} {vdd} {t_fall+edge} 0 {t_retrig} 0 {t_retrig+edge} {vdd})
* code bits: all five step together as trig falls
Vc0 code_0 0 pwl(0 {vdd*bit(code_first,1)} {t_fall} {vdd*bit(code_first,1)} {t_fall+edge} {vdd*bit(code_second,1)})
Vc1 code_1 0 pwl(0 {vdd*bit(code_first,2)} {t_fall} {vdd*bit(code_first,2)} {t_fall+edge} {vdd*bit(code_second,2)})
Vc2 code_2 0 pwl(0 {vdd*bit(code_first,4)} {t_fall} {vdd*bit(code_first,4)} {t_fall+edge} {vdd*bit(code_second,4)})
Vc3 code_3 0 pwl(0 {vdd*bit(code_first,8)} {t_fall} {vdd*bit(code_first,8)} {t_fall+edge} {vdd*bit(code_second,8)})
Vc4 code_4 0 pwl(0 {vdd*bit(code_first,16)} {t_fall} {vdd*bit(code_first,16)} {t_fall+edge} {vdd*bit(code_second,16)})
* ic pattern and coupling code 0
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

* recode runs
alterparam code_first = 0
alterparam code_second = 31
reset
tran 2p 61n
wrdata up.txt v(xdut.n_0) v(xdut.vr)
destroy all

alterparam code_first = 31
alterparam code_second = 0
reset
tran 2p 61n
wrdata down.txt v(xdut.n_0) v(xdut.vr)
destroy all

* fresh starts, stopped as trig would fall
foreach k 0 1 30 31
  alterparam code_first = $k
  alterparam code_second = $k
  reset
  tran 2p 21n
  wrdata fresh_{$k}.txt v(xdut.n_0) v(xdut.vr)
  destroy all
end
.endc
.end
