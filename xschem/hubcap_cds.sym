v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -150 80 -150 80 150 -80 150 -80 -150 {}
L 4 -100 -130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 80 -130 100 -130 {}
L 4 80 -110 100 -110 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=VDD dir=inout}
B 5 -102.5 -112.5 -97.5 -107.5 {name=VSS dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=SENP dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=SENN dir=inout}
B 5 97.5 -132.5 102.5 -127.5 {name=ROT dir=out}
B 5 97.5 -112.5 102.5 -107.5 {name=SP dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=SN dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=OUTP dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=OUTN dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=LOADP dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=LOADN dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VICM dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VOCM dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VBP dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=RST dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=SMP dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=CFV dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=XFER dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=LSH dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=EXC dir=in}
T {VDD} -75 -136 0 0 0.2 0.2 {}
T {VSS} -75 -116 0 0 0.2 0.2 {}
T {SENP} -75 -96 0 0 0.2 0.2 {}
T {SENN} -75 -76 0 0 0.2 0.2 {}
T {ROT} 75 -136 0 1 0.2 0.2 {}
T {SP} 75 -116 0 1 0.2 0.2 {}
T {SN} 75 -96 0 1 0.2 0.2 {}
T {OUTP} 75 -76 0 1 0.2 0.2 {}
T {OUTN} 75 -56 0 1 0.2 0.2 {}
T {LOADP} 75 -36 0 1 0.2 0.2 {}
T {LOADN} 75 -16 0 1 0.2 0.2 {}
T {VICM} -75 -56 0 0 0.2 0.2 {}
T {VOCM} -75 -36 0 0 0.2 0.2 {}
T {VBP} -75 -16 0 0 0.2 0.2 {}
T {RST} -75 4 0 0 0.2 0.2 {}
T {SMP} -75 24 0 0 0.2 0.2 {}
T {CFV} -75 44 0 0 0.2 0.2 {}
T {XFER} -75 64 0 0 0.2 0.2 {}
T {LSH} -75 84 0 0 0.2 0.2 {}
T {EXC} -75 104 0 0 0.2 0.2 {}
T {@symname} -40 -170 0 0 0.25 0.25 {}
T {@name} -40 155 0 0 0.25 0.25 {}
