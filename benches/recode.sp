* recode: frequency of a second inference after a code step, against fresh starts at the same code
* Each run starts from the operating point with trig low. In a recode run the five code bits step
* as trig falls at 21 ns, and trig rises again at 41 ns. caslock.measure reads the waveforms.

.param code_first = 0
.param code_second = 31
* trig edges, with the minimum t_su and t_rest of 20 ns
.param edge = 20p
.param t_trig = 1n
.param t_fall = 21n
.param t_retrig = 41n
.param t_code = 21n
.param trig_on = 1
* code bit of weight 1, 2, 4, 8 or 16
.func bit(code, weight) = floor(code/weight) - 2*floor(code/(2*weight))

* package: 1 nF on the board, then 0.2 ohm and 0.5 nH of bond wire to the cell's vdd
Vsup vboard 0 {vdd}
Cboard vboard 0 1n
Rpkg vboard vpkg 0.2
Lpkg vpkg vdd_c 0.5n

* shared bias line: iref into a diode of DAC units (benches/bias.inc); the bias line has its own wire
* and, between the wire and vbias, a source that lowers the whole line for the sensitivity runs
.param line_offset = 0
.include $ROOT/benches/bias.inc
Rbias vbias_d vwire 100
Vline vwire vbias {line_offset}
* the other 24 cells of the array
Xothers vbias vdd_c filter_standin count=24

* averager stand-in: 20 kohm to 1.1 V with 0.4 pF (the coupling banks are off here)
Vavg vavg_ref 0 1.1
Ravg vavg_ref avg 20k
Cavg avg 0 0.4p

* trig: two inferences
Vtrig trig 0 pwl(0 0 {t_trig} 0 {t_trig+edge} {vdd*trig_on} {t_fall} {vdd*trig_on} {t_fall+edge} 0 {t_retrig} 0 {t_retrig+edge} {vdd*trig_on})

* code bits: all five step together
Vc0 code_0 0 pwl(0 {vdd*bit(code_first,1)} {t_code} {vdd*bit(code_first,1)} {t_code+edge} {vdd*bit(code_second,1)})
Vc1 code_1 0 pwl(0 {vdd*bit(code_first,2)} {t_code} {vdd*bit(code_first,2)} {t_code+edge} {vdd*bit(code_second,2)})
Vc2 code_2 0 pwl(0 {vdd*bit(code_first,4)} {t_code} {vdd*bit(code_first,4)} {t_code+edge} {vdd*bit(code_second,4)})
Vc3 code_3 0 pwl(0 {vdd*bit(code_first,8)} {t_code} {vdd*bit(code_first,8)} {t_code+edge} {vdd*bit(code_second,8)})
Vc4 code_4 0 pwl(0 {vdd*bit(code_first,16)} {t_code} {vdd*bit(code_first,16)} {t_code+edge} {vdd*bit(code_second,16)})

* ic pattern and coupling code 0, for both cells
Vic0 ic_0 0 {vdd}
Vic1 ic_1 0 0
Vic2 ic_2 0 {vdd}
Vcc0 cc_0 0 0
Vcc1 cc_1 0 0
Vcc2 cc_2 0 0

* reference cell at code 10 (bits 1 and 3)
Vref_high ref_high 0 {vdd}

Xdut vdd_c 0 vbias avg trig code_0 code_1 code_2 code_3 code_4 ic_0 ic_1 ic_2 cc_0 cc_1 cc_2 osc_cell
Xref vdd_c 0 vbias avg trig 0 ref_high 0 ref_high 0 ic_0 ic_1 ic_2 cc_0 cc_1 cc_2 osc_cell

.control
set wr_singlescale
set wr_vecnames

* recode runs
* A print step of 2 ps made the first steps after the operating point fail on the stand-in's
* 100 pF (timestep too small), so the print step is 20 ps and the step is capped at 10 ps. Against
* a cap of 4 ps the error in codes moved by 0.002 code at tt and 0.001 code at ss on the extracted
* cell, and a cap of 20 ps moved it by 0.009 code at ss (doc/ci.rst, section Time steps).
alterparam code_first = 0
alterparam code_second = 31
reset
tran 20p 61n 0 10p
wrdata up.txt v(xdut.n_0) v(xdut.vr) v(xref.n_0) v(xdut.vg) v(xref.vg)
destroy all

alterparam code_first = 31
alterparam code_second = 0
reset
tran 20p 61n 0 10p
wrdata down.txt v(xdut.n_0) v(xdut.vr) v(xref.n_0) v(xdut.vg) v(xref.vg)
destroy all

* fresh starts, stopped as trig would fall
foreach k 0 1 30 31
  alterparam code_first = $k
  alterparam code_second = $k
  reset
  tran 20p 21n 0 10p
  wrdata fresh_{$k}.txt v(xdut.n_0) v(xdut.vr) v(xref.n_0) v(xdut.vg) v(xref.vg)
  destroy all
end

* line runs: fresh starts with the bias line 1 mV lower, for each ring's sensitivity to the line
alterparam line_offset = 1m
foreach k 0 31
  alterparam code_first = $k
  alterparam code_second = $k
  reset
  tran 20p 21n 0 10p
  wrdata line_{$k}.txt v(xdut.n_0) v(xdut.vr) v(xref.n_0) v(xdut.vg) v(xref.vg) v(vwire) v(vbias)
  destroy all
end
alterparam line_offset = 0

* settle runs: trig stays low, so the code step at 5 ns kicks the gate without the parking kick at
* trig's fall that the recode runs also carry. t_su is the last time that the stepped cell's own gate
* error, vg of Xdut less vg of Xref and less that difference just before the step, lies outside the
* gate error that makes 0.1 code at the new code.
alterparam trig_on = 0
alterparam t_code = 5n
alterparam code_first = 0
alterparam code_second = 31
reset
tran 20p 100n 0 100p
wrdata settle_up.txt v(xdut.n_0) v(xdut.vr) v(xref.n_0) v(xdut.vg) v(xref.vg)
destroy all

alterparam code_first = 31
alterparam code_second = 0
reset
tran 20p 100n 0 100p
wrdata settle_down.txt v(xdut.n_0) v(xdut.vr) v(xref.n_0) v(xdut.vg) v(xref.vg)
destroy all
.endc
.end
