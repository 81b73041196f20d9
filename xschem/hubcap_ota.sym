v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -110 80 -110 80 110 -80 110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VDD dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VSS dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=INP dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INN dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=OUTP dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=OUTN dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VCMFB dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=VBP dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=VBPC dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=VBNC dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=PD_B dir=in}
T {VDD} -75 -96 0 0 0.2 0.2 {}
T {VSS} -75 -76 0 0 0.2 0.2 {}
T {INP} -75 -56 0 0 0.2 0.2 {}
T {INN} -75 -36 0 0 0.2 0.2 {}
T {OUTP} 75 -96 0 1 0.2 0.2 {}
T {OUTN} 75 -76 0 1 0.2 0.2 {}
T {VCMFB} -75 -16 0 0 0.2 0.2 {}
T {VBP} -75 4 0 0 0.2 0.2 {}
T {VBPC} -75 24 0 0 0.2 0.2 {}
T {VBNC} -75 44 0 0 0.2 0.2 {}
T {PD_B} -75 64 0 0 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.25 0.25 {}
T {@name} -40 115 0 0 0.25 0.25 {}
