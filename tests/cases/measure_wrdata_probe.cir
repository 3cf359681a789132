wrdata probe, behavioural stand-in for osc_cell at one code
* the ring node is a 1.5 GHz sine that starts when trig rises, and vr falls
* from its parked 0.90 V toward 0.85 V with a 0.4 ns time constant
* the dump node parks at 0.95 V above vr and runs at 0.60 V below it, and
* vdd_c dips by up to 0.15 V at 0.3 ns after trig
.subckt ring trig
bn n_0 0 v = v(trig) > 0.6 ? 0.6 + 0.55*sin(2*pi*1.5e9*(time-1.01e-9)) : 0
rn n_0 0 1k
bvr vr 0 v = v(trig) > 0.6 ? 0.85 + 0.05*exp(-(time-1.01e-9)/0.4e-9) + 0.004*sin(2*pi*3e9*(time-1.01e-9)) : 0.9
rvr vr 0 1k
bdump dump 0 v = v(trig) > 0.6 ? 0.60 : 0.95
rdump dump 0 1k
.ends
vtrig trig 0 pwl(0 0 1n 0 1.02n 1.2)
xdut trig ring
bvdd vdd_c 0 v = v(trig) > 0.6 ? 1.2 - 0.15*(time-1.01e-9)/0.3e-9*exp(1-(time-1.01e-9)/0.3e-9) : 1.2
rvdd vdd_c 0 1k
.control
tran 20p 10n
set wr_singlescale
set wr_vecnames
wrdata code_10.txt v(xdut.n_0) v(xdut.vr)
wrdata fcode_10.txt v(xdut.n_0) v(xdut.vr) v(xdut.dump) v(vdd_c)
.endc
.end
