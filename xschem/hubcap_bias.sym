v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PD_B dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=VBP dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=VBPC dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VBNC dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=VCMB dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VICM dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VOCM dir=out}
T {VDD} -75 -66 0 0 0.2 0.2 {}
T {VSS} -75 -46 0 0 0.2 0.2 {}
T {PD_B} -75 -26 0 0 0.2 0.2 {}
T {VBP} 75 -66 0 1 0.2 0.2 {}
T {VBPC} 75 -46 0 1 0.2 0.2 {}
T {VBNC} 75 -26 0 1 0.2 0.2 {}
T {VCMB} 75 -6 0 1 0.2 0.2 {}
T {VICM} 75 14 0 1 0.2 0.2 {}
T {VOCM} 75 34 0 1 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.25 0.25 {}
