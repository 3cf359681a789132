v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -170 130 -170 {}
L 4 130 -170 130 170 {}
L 4 130 170 -130 170 {}
L 4 -130 170 -130 -170 {}
L 4 -150 -150 -130 -150 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=vdd dir=inout}
T {vdd} -125 -156 0 0 0.2 0.2 {}
L 4 -150 -130 -130 -130 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=vss dir=inout}
T {vss} -125 -136 0 0 0.2 0.2 {}
L 4 -150 -110 -130 -110 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=vbias dir=in}
T {vbias} -125 -116 0 0 0.2 0.2 {}
L 4 -150 -90 -130 -90 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=avg dir=inout}
T {avg} -125 -96 0 0 0.2 0.2 {}
L 4 -150 -70 -130 -70 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=trig dir=in}
T {trig} -125 -76 0 0 0.2 0.2 {}
L 4 -150 -50 -130 -50 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=code_0 dir=in}
T {code_0} -125 -56 0 0 0.2 0.2 {}
L 4 -150 -30 -130 -30 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=code_1 dir=in}
T {code_1} -125 -36 0 0 0.2 0.2 {}
L 4 -150 -10 -130 -10 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=code_2 dir=in}
T {code_2} -125 -16 0 0 0.2 0.2 {}
L 4 -150 10 -130 10 {}
B 5 -152.5 7.5 -147.5 12.5 {name=code_3 dir=in}
T {code_3} -125 4 0 0 0.2 0.2 {}
L 4 -150 30 -130 30 {}
B 5 -152.5 27.5 -147.5 32.5 {name=code_4 dir=in}
T {code_4} -125 24 0 0 0.2 0.2 {}
L 4 -150 50 -130 50 {}
B 5 -152.5 47.5 -147.5 52.5 {name=ic_0 dir=in}
T {ic_0} -125 44 0 0 0.2 0.2 {}
L 4 -150 70 -130 70 {}
B 5 -152.5 67.5 -147.5 72.5 {name=ic_1 dir=in}
T {ic_1} -125 64 0 0 0.2 0.2 {}
L 4 -150 90 -130 90 {}
B 5 -152.5 87.5 -147.5 92.5 {name=ic_2 dir=in}
T {ic_2} -125 84 0 0 0.2 0.2 {}
L 4 -150 110 -130 110 {}
B 5 -152.5 107.5 -147.5 112.5 {name=cc_0 dir=in}
T {cc_0} -125 104 0 0 0.2 0.2 {}
L 4 -150 130 -130 130 {}
B 5 -152.5 127.5 -147.5 132.5 {name=cc_1 dir=in}
T {cc_1} -125 124 0 0 0.2 0.2 {}
L 4 -150 150 -130 150 {}
B 5 -152.5 147.5 -147.5 152.5 {name=cc_2 dir=in}
T {cc_2} -125 144 0 0 0.2 0.2 {}
T {@symname} -40 -200 0 0 0.3 0.3 {}
T {@name} 135 -170 0 0 0.2 0.2 {}
T {Written by `python3 -m caslock schematic` from design/sizes.toml.
Do not edit by hand; change the template or the sizes and rerun.} 0 -200 0 0 0.6 0.6 {layer=7}
