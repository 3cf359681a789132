* c1_channel: channel resistance of one finger of the filter capacitor C1 at the DAC gate's level
* The kit's MOS model is quasi-static, so the resistance of C1's channel, which lies in series
* with its capacitance at the ring frequency, is in no other bench. One operating point: the
* finger's gate on the bias generator's diode (the level that the filter passes to vf), its
* source and well on vdd, and its drain 1 mV below. python3 -m caslock.filter_esr turns the
* current into the series resistance of the drawn capacitor (doc/osc_cell.rst, section Bias filter).

Vsup vdd_c 0 {vdd}
.include $ROOT/benches/bias.inc
Vds vdd_c drain 1m
Xfinger drain vbias_d vdd_c vdd_c sg13_lv_pmos w={c1_finger_w} l={c1_finger_l} ng=1 m=1

* the cell on the same bias line, parked at code 10 with the bank off: its filter draws no DC
* current, so its vf and vg sit at the diode's level that the finger's gate takes
Rbias vbias_d vbias 100
Vavg avg 0 1.1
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
op
let vsg = v(vdd_c) - v(vbias_d)
let vsg_cell = v(vdd_c) - v(xdut.vf)
let ich = i(vds)
wrdata channel.txt vsg vsg_cell ich
.endc
.end
