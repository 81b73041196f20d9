v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -140 80 -140 80 140 -80 140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VDD dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=SENP dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=SENN dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=ROT dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=SP dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=SN dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=OUTP dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTN dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VICM dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VOCM dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=RST dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SMP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CFV dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=XFER dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=EXC dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=VBP dir=in}
T {VDD} -75 -126 0 0 0.2 0.2 {}
T {VSS} -75 -106 0 0 0.2 0.2 {}
T {SENP} -75 -86 0 0 0.2 0.2 {}
T {SENN} -75 -66 0 0 0.2 0.2 {}
T {ROT} 75 -126 0 1 0.2 0.2 {}
T {SP} 75 -106 0 1 0.2 0.2 {}
T {SN} 75 -86 0 1 0.2 0.2 {}
T {OUTP} 75 -66 0 1 0.2 0.2 {}
T {OUTN} 75 -46 0 1 0.2 0.2 {}
T {VICM} -75 -46 0 0 0.2 0.2 {}
T {VOCM} -75 -26 0 0 0.2 0.2 {}
T {RST} -75 -6 0 0 0.2 0.2 {}
T {SMP} -75 14 0 0 0.2 0.2 {}
T {CFV} -75 34 0 0 0.2 0.2 {}
T {XFER} -75 54 0 0 0.2 0.2 {}
T {EXC} -75 74 0 0 0.2 0.2 {}
T {VBP} -75 94 0 0 0.2 0.2 {}
T {@symname} -40 -160 0 0 0.25 0.25 {}
T {@name} -40 145 0 0 0.25 0.25 {}
