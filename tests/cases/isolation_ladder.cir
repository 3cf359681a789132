isolation ladder: the filter stand-in of the benches as one cell's ideal two-section ladder
* standin.inc holds the stand-in's subcircuit, taken from the text that caslock schematic writes
.include standin.inc

.param line_ac = 1
.param supply_ac = 0
Vsup vdd_c 0 dc 1.2 ac {supply_ac}
Vline vbias 0 dc 0.5 ac {line_ac}
Xdut vbias vdd_c filter_standin count=1

.control
set wr_singlescale
set wr_vecnames
ac dec 100 1meg 10g
wrdata line.txt v(vbias) v(xdut.vg) v(vdd_c)
destroy all

alterparam line_ac = 0
alterparam supply_ac = 1
reset
ac dec 100 1meg 10g
wrdata supply.txt v(vbias) v(xdut.vg) v(vdd_c)
.endc
.end
