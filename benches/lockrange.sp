* lockrange: one osc_cell at code 10 and mid coupling, injection-locked through avg
* The avg port is driven by a stand-in of the locked averager of the 26-ring array: a sine of amp
* about the averager's level at fdrive, behind rth and cth. caslock.lockrange writes one deck a drive
* frequency and reads the waveforms.

.param fdrive = 1g
.param amp = 0.39
.param rth = 0
.param cth = 1p

* package: 1 nF on the board, then 0.2 ohm and 0.5 nH of bond wire to the cell's vdd
Vsup vboard 0 {vdd}
Cboard vboard 0 1n
Rpkg vboard vpkg 0.2
Lpkg vpkg vdd_c 0.5n

* shared bias line: iref into a diode of DAC units (benches/bias.inc); the bias line has its own wire
.include $ROOT/benches/bias.inc
Rbias vbias_d vbias 100

* locked averager: the array's sine behind its source impedance, and the averager's bias resistor
* rth is kept at 1 mohm or more, because ngspice would otherwise set a zero resistor to 1e-12 ohm.
Vdrv drv 0 dc {vdd-0.1} sin({vdd-0.1} {amp} {fdrive})
Rth drv dm {max(rth, 1m)}
Cth dm avg {cth}
Vavg vavg_ref 0 {vdd-0.1}
Ravg vavg_ref avg 20k

* controls: trig rises at 1 ns; code 10, ic pattern of fcode_cell, coupling code 4 (the MSB unit alone)
Vtrig trig 0 pwl(0 0 1n 0 1.02n {vdd})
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
Vcc2 cc_2 0 {vdd}

Xdut vdd_c 0 vbias avg trig code_0 code_1 code_2 code_3 code_4 ic_0 ic_1 ic_2 cc_0 cc_1 cc_2 osc_cell

.control
* ngspice starts two OpenMP threads unless told otherwise, whatever OMP_NUM_THREADS says
set num_threads=1
set wr_singlescale
set wr_vecnames
* a 10 ps step gave the same edges of the range as 4 ps at tt and ss, and 20 ps lost one
* bisection at ss (doc/ci.rst, section Time steps)
tran 10p 30n
wrdata lockrange.txt v(xdut.n_0) v(drv)
.endc
.end
