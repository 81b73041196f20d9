v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -100 100 -100 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDD dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=OUTP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=OUTN dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=VCMFB dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VOCM dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCMB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=RST dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=SMP dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=XFER dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=INIT dir=in}
T {VDD} -75 -106 0 0 0.2 0.2 {}
T {VSS} -75 -86 0 0 0.2 0.2 {}
T {OUTP} -75 -66 0 0 0.2 0.2 {}
T {OUTN} -75 -46 0 0 0.2 0.2 {}
T {VCMFB} 75 -106 0 1 0.2 0.2 {}
T {VOCM} -75 -26 0 0 0.2 0.2 {}
T {VCMB} -75 -6 0 0 0.2 0.2 {}
T {RST} -75 14 0 0 0.2 0.2 {}
T {SMP} -75 34 0 0 0.2 0.2 {}
T {XFER} -75 54 0 0 0.2 0.2 {}
T {INIT} -75 74 0 0 0.2 0.2 {}
T {@symname} -40 -140 0 0 0.25 0.25 {}
T {@name} -40 125 0 0 0.25 0.25 {}
