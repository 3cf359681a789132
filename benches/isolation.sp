* isolation: attenuation of the bias filter from the shared bias line to the DAC gate, and of a supply ripple
* The cell is parked at code 10 with the bank off, and each AC run drives one source with 1 V.
* caslock.measure reads the responses.

.param line_ac = 1
.param supply_ac = 0

* package: 1 nF on the board, then 0.2 ohm and 0.5 nH of bond wire to the cell's vdd
Vsup vboard 0 dc {vdd} ac {supply_ac}
Cboard vboard 0 1n
Rpkg vboard vpkg 0.2
Lpkg vpkg vdd_c 0.5n

* shared bias line: iref into a diode of DAC units (benches/bias.inc) and its own wire, then the
* drive in series with the line
.include $ROOT/benches/bias.inc
Rbias vbias_d vwire 100
Vline vwire vbias dc 0 ac {line_ac}
* the other 25 cells of the array
Xothers vbias vdd_c filter_standin count=25

* averager stand-in: 20 kohm to 1.1 V with 0.4 pF
Vavg vavg_ref 0 1.1
Ravg vavg_ref avg 20k
Cavg avg 0 0.4p

* trig low, code 10, ic pattern and coupling code 0
Vtrig trig 0 0
Vc0 code_0 0 0
Vc1 code_1 0 {vdd}
Vc2 code_2 0 0
Vc3 code_3 0 {vdd}
Vc4 code_4 0 0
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

* from the bias line
ac dec 100 1meg 10g
wrdata line.txt v(vbias) v(xdut.vg) v(vdd_c)
destroy all

* from the supply
alterparam line_ac = 0
alterparam supply_ac = 1
reset
ac dec 100 1meg 10g
wrdata supply.txt v(vbias) v(xdut.vg) v(vdd_c)
destroy all
.endc
.end
