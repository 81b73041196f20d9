v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CDS network with sensor drive} -1200 -760 0 0 0.5 0.5 {}
C {iopin.sym} -1200 -680 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -650 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1200 -620 0 0 {name=p3 lab=SENP}
C {iopin.sym} -1200 -590 0 0 {name=p4 lab=SENN}
C {opin.sym} -1200 -560 0 0 {name=p5 lab=ROT}
C {iopin.sym} -1200 -530 0 0 {name=p6 lab=SP}
C {iopin.sym} -1200 -500 0 0 {name=p7 lab=SN}
C {iopin.sym} -1200 -470 0 0 {name=p8 lab=OUTP}
C {iopin.sym} -1200 -440 0 0 {name=p9 lab=OUTN}
C {ipin.sym} -1200 -410 0 0 {name=p10 lab=VICM}
C {ipin.sym} -1200 -380 0 0 {name=p11 lab=VOCM}
C {ipin.sym} -1200 -350 0 0 {name=p12 lab=RST}
C {ipin.sym} -1200 -320 0 0 {name=p13 lab=SMP}
C {ipin.sym} -1200 -290 0 0 {name=p14 lab=CFV}
C {ipin.sym} -1200 -260 0 0 {name=p15 lab=XFER}
C {ipin.sym} -1200 -230 0 0 {name=p16 lab=EXC}

T {RST buffers} -800 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -400 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -820 -400 0 0 {name=l2 lab=RST}
C {lab_pin.sym} -780 -370 0 1 {name=l3 lab=reset_b0}
C {lab_pin.sym} -780 -400 0 1 {name=l4 lab=VDD}
T {small load on the sequencer wire} -760 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -300 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -330 0 1 {name=l5 lab=reset_b0}
C {lab_pin.sym} -820 -300 0 0 {name=l6 lab=RST}
C {lab_pin.sym} -780 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -780 -300 0 1 {name=l8 lab=VSS}
T {small load on the sequencer wire} -760 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -160 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -190 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -820 -160 0 0 {name=l10 lab=reset_b0}
C {lab_pin.sym} -780 -130 0 1 {name=l11 lab=reset}
C {lab_pin.sym} -780 -160 0 1 {name=l12 lab=VDD}
T {about 0.15 pF of switch gates} -760 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -60 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -90 0 1 {name=l13 lab=reset}
C {lab_pin.sym} -820 -60 0 0 {name=l14 lab=reset_b0}
C {lab_pin.sym} -780 -30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -780 -60 0 1 {name=l16 lab=VSS}
T {about 0.15 pF of switch gates} -760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 80 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 50 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -820 80 0 0 {name=l18 lab=reset}
C {lab_pin.sym} -780 110 0 1 {name=l19 lab=reset_b}
C {lab_pin.sym} -780 80 0 1 {name=l20 lab=VDD}
T {about 0.15 pF of switch gates} -760 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 180 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 150 0 1 {name=l21 lab=reset_b}
C {lab_pin.sym} -820 180 0 0 {name=l22 lab=reset}
C {lab_pin.sym} -780 210 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -780 180 0 1 {name=l24 lab=VSS}
T {about 0.15 pF of switch gates} -760 170 0 0 0.2 0.2 {}

T {SMP buffers} -400 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -420 -400 0 0 {name=l26 lab=SMP}
C {lab_pin.sym} -380 -370 0 1 {name=l27 lab=sample_b0}
C {lab_pin.sym} -380 -400 0 1 {name=l28 lab=VDD}
T {small load on the sequencer wire} -360 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l29 lab=sample_b0}
C {lab_pin.sym} -420 -300 0 0 {name=l30 lab=SMP}
C {lab_pin.sym} -380 -270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -380 -300 0 1 {name=l32 lab=VSS}
T {small load on the sequencer wire} -360 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -160 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -190 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -420 -160 0 0 {name=l34 lab=sample_b0}
C {lab_pin.sym} -380 -130 0 1 {name=l35 lab=sample}
C {lab_pin.sym} -380 -160 0 1 {name=l36 lab=VDD}
T {small switches and dummies} -360 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -60 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -90 0 1 {name=l37 lab=sample}
C {lab_pin.sym} -420 -60 0 0 {name=l38 lab=sample_b0}
C {lab_pin.sym} -380 -30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -380 -60 0 1 {name=l40 lab=VSS}
T {small switches and dummies} -360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 80 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 50 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -420 80 0 0 {name=l42 lab=sample}
C {lab_pin.sym} -380 110 0 1 {name=l43 lab=sample_b}
C {lab_pin.sym} -380 80 0 1 {name=l44 lab=VDD}
T {small switches and dummies} -360 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 180 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 150 0 1 {name=l45 lab=sample_b}
C {lab_pin.sym} -420 180 0 0 {name=l46 lab=sample}
C {lab_pin.sym} -380 210 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} -380 180 0 1 {name=l48 lab=VSS}
T {small switches and dummies} -360 170 0 0 0.2 0.2 {}

T {CFV buffers} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l50 lab=CFV}
C {lab_pin.sym} 20 -370 0 1 {name=l51 lab=park_b0}
C {lab_pin.sym} 20 -400 0 1 {name=l52 lab=VDD}
T {small load on the sequencer wire} 40 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l53 lab=park_b0}
C {lab_pin.sym} -20 -300 0 0 {name=l54 lab=CFV}
C {lab_pin.sym} 20 -270 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l56 lab=VSS}
T {small load on the sequencer wire} 40 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M15 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 -160 0 0 {name=l58 lab=park_b0}
C {lab_pin.sym} 20 -130 0 1 {name=l59 lab=park}
C {lab_pin.sym} 20 -160 0 1 {name=l60 lab=VDD}
T {far-plate switches to VOCM} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l61 lab=park}
C {lab_pin.sym} -20 -60 0 0 {name=l62 lab=park_b0}
C {lab_pin.sym} 20 -30 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 -60 0 1 {name=l64 lab=VSS}
T {far-plate switches to VOCM} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=M17 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 80 0 0 {name=l66 lab=park}
C {lab_pin.sym} 20 110 0 1 {name=l67 lab=park_b}
C {lab_pin.sym} 20 80 0 1 {name=l68 lab=VDD}
T {far-plate switches to VOCM} 40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l69 lab=park_b}
C {lab_pin.sym} -20 180 0 0 {name=l70 lab=park}
C {lab_pin.sym} 20 210 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=l72 lab=VSS}
T {far-plate switches to VOCM} 40 170 0 0 0.2 0.2 {}

T {XFER buffers} 400 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l74 lab=XFER}
C {lab_pin.sym} 420 -370 0 1 {name=l75 lab=transfer_b0}
C {lab_pin.sym} 420 -400 0 1 {name=l76 lab=VDD}
T {small load on the sequencer wire} 440 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l77 lab=transfer_b0}
C {lab_pin.sym} 380 -300 0 0 {name=l78 lab=XFER}
C {lab_pin.sym} 420 -270 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l80 lab=VSS}
T {small load on the sequencer wire} 440 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=M21 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 380 -160 0 0 {name=l82 lab=transfer_b0}
C {lab_pin.sym} 420 -130 0 1 {name=l83 lab=transfer}
C {lab_pin.sym} 420 -160 0 1 {name=l84 lab=VDD}
T {about 0.2 pF of switch gates} 440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l85 lab=transfer}
C {lab_pin.sym} 380 -60 0 0 {name=l86 lab=transfer_b0}
C {lab_pin.sym} 420 -30 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 420 -60 0 1 {name=l88 lab=VSS}
T {about 0.2 pF of switch gates} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 80 0 0 {name=M23 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 380 80 0 0 {name=l90 lab=transfer}
C {lab_pin.sym} 420 110 0 1 {name=l91 lab=transfer_b}
C {lab_pin.sym} 420 80 0 1 {name=l92 lab=VDD}
T {about 0.2 pF of switch gates} 440 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l93 lab=transfer_b}
C {lab_pin.sym} 380 180 0 0 {name=l94 lab=transfer}
C {lab_pin.sym} 420 210 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 420 180 0 1 {name=l96 lab=VSS}
T {about 0.2 pF of switch gates} 440 170 0 0 0.2 0.2 {}

T {Rotor and Cref drivers} 800 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l98 lab=EXC}
C {lab_pin.sym} 820 -370 0 1 {name=l99 lab=excite_b0}
C {lab_pin.sym} 820 -400 0 1 {name=l100 lab=VDD}
T {small load on the sequencer wire} 840 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l101 lab=excite_b0}
C {lab_pin.sym} 780 -300 0 0 {name=l102 lab=EXC}
C {lab_pin.sym} 820 -270 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 820 -300 0 1 {name=l104 lab=VSS}
T {small load on the sequencer wire} 840 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 0 {name=M27 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 780 -160 0 0 {name=l106 lab=excite_b0}
C {lab_pin.sym} 820 -130 0 1 {name=l107 lab=excite}
C {lab_pin.sym} 820 -160 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -90 0 1 {name=l109 lab=excite}
C {lab_pin.sym} 780 -60 0 0 {name=l110 lab=excite_b0}
C {lab_pin.sym} 820 -30 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 820 -60 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 80 0 0 {name=M29 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 780 80 0 0 {name=l114 lab=excite}
C {lab_pin.sym} 820 110 0 1 {name=l115 lab=excite_b}
C {lab_pin.sym} 820 80 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l117 lab=excite_b}
C {lab_pin.sym} 780 180 0 0 {name=l118 lab=excite}
C {lab_pin.sym} 820 210 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 820 180 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M31 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l122 lab=excite_b}
C {lab_pin.sym} 1220 -370 0 1 {name=l123 lab=ROT}
C {lab_pin.sym} 1220 -400 0 1 {name=l124 lab=VDD}
T {rotor line 100 ohm and 1 pF plus the sensor, about 1 ns edges} 1240 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M32 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l125 lab=ROT}
C {lab_pin.sym} 1180 -300 0 0 {name=l126 lab=excite_b}
C {lab_pin.sym} 1220 -270 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1220 -300 0 1 {name=l128 lab=VSS}
T {rotor line 100 ohm and 1 pF plus the sensor, about 1 ns edges} 1240 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -160 0 0 {name=M33 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1180 -160 0 0 {name=l130 lab=excite}
C {lab_pin.sym} 1220 -130 0 1 {name=l131 lab=cref_drive}
C {lab_pin.sym} 1220 -160 0 1 {name=l132 lab=VDD}
T {same drive as the rotor so both edges reach S together} 1240 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -60 0 0 {name=M34 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 1 {name=l133 lab=cref_drive}
C {lab_pin.sym} 1180 -60 0 0 {name=l134 lab=excite}
C {lab_pin.sym} 1220 -30 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1220 -60 0 1 {name=l136 lab=VSS}
T {same drive as the rotor so both edges reach S together} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 80 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1200 50 0 1 {name=l137 lab=ROT}
C {lab_pin.sym} 1200 110 0 1 {name=l138 lab=VSS}
T {rotor wire to the pad} 1220 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l139 lab=cref_drive}
C {lab_pin.sym} 1200 230 0 1 {name=l140 lab=VSS}
T {Cref drive wire} 1220 190 0 0 0.2 0.2 {}

T {positive summing node} -800 360 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -800 460 0 0 {name=R1 w=4e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 430 0 1 {name=l141 lab=SENP}
C {lab_pin.sym} -800 490 0 1 {name=l142 lab=SP}
T {stator entry, about 50 ohm, because a port cannot be shorted to another in xschem} -780 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 600 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 570 0 1 {name=l143 lab=SP}
C {lab_pin.sym} -820 600 0 0 {name=l144 lab=reset}
C {lab_pin.sym} -780 630 0 1 {name=l145 lab=VICM}
C {lab_pin.sym} -780 600 0 1 {name=l146 lab=VSS}
T {S to VICM, 1.5k at ss 0C, S settles in 5 ns} -760 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 740 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 710 0 1 {name=l147 lab=free_p}
C {lab_pin.sym} -820 740 0 0 {name=l148 lab=sample}
C {lab_pin.sym} -780 770 0 1 {name=l149 lab=SP}
C {lab_pin.sym} -780 740 0 1 {name=l150 lab=VSS}
T {C_LS to S, 1.5k at ss 0C, keeps the SMP loop pole near 200 MHz} -760 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 880 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 850 0 1 {name=l151 lab=SP}
C {lab_pin.sym} -820 880 0 0 {name=l152 lab=sample_b}
C {lab_pin.sym} -780 910 0 1 {name=l153 lab=SP}
C {lab_pin.sym} -780 880 0 1 {name=l154 lab=VSS}
T {dummy, half of the SMP switch, takes back its charge on S} -760 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1020 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 990 0 1 {name=l155 lab=free_p}
C {lab_pin.sym} -820 1020 0 0 {name=l156 lab=reset}
C {lab_pin.sym} -780 1050 0 1 {name=l157 lab=VICM}
C {lab_pin.sym} -780 1020 0 1 {name=l158 lab=VSS}
T {C_LS free plate to VICM} -760 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 1160 0 0 {name=C10 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 1130 0 1 {name=l159 lab=SP}
C {lab_pin.sym} -800 1190 0 1 {name=l160 lab=far_p}
T {Cf, 1.0 pF} -780 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 1300 0 0 {name=C11 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 1270 0 1 {name=l161 lab=free_p}
C {lab_pin.sym} -800 1330 0 1 {name=l162 lab=OUTN}
T {C_LS, 0.5 pF, keeps the SMP crossover below that of XFER} -780 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 1440 0 0 {name=C12 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 1410 0 1 {name=l163 lab=SP}
C {lab_pin.sym} -800 1470 0 1 {name=l164 lab=cref_drive}
T {Cref, 1.0 pF, cancels the charge of the sensor rest capacitance} -780 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -800 1580 0 0 {name=C13 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} -800 1550 0 1 {name=l165 lab=SP}
C {lab_pin.sym} -800 1610 0 1 {name=l166 lab=VSS}
T {summing node wire} -780 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -800 1700 0 0 {name=C14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -800 1670 0 1 {name=l167 lab=free_p}
C {lab_pin.sym} -800 1730 0 1 {name=l168 lab=VSS}
T {C_LS free plate wire} -780 1690 0 0 0.2 0.2 {}

T {positive far plate} -200 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 460 0 0 {name=M39 l=0.25u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 430 0 1 {name=l169 lab=far_p}
C {lab_pin.sym} -220 460 0 0 {name=l170 lab=transfer}
C {lab_pin.sym} -180 490 0 1 {name=l171 lab=OUTN}
C {lab_pin.sym} -180 460 0 1 {name=l172 lab=VSS}
T {L 0.25u for low threshold, with the pMOS 1.0k worst at ss 0C, pole with 0.76 pF above 200 MHz} -160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 600 0 0 {name=M40 l=0.25u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 570 0 1 {name=l173 lab=far_p}
C {lab_pin.sym} -220 600 0 0 {name=l174 lab=transfer_b}
C {lab_pin.sym} -180 630 0 1 {name=l175 lab=OUTN}
C {lab_pin.sym} -180 600 0 1 {name=l176 lab=VDD}
T {three times the nMOS because the pMOS limits below VOCM} -160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 740 0 0 {name=M41 l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 710 0 1 {name=l177 lab=far_p}
C {lab_pin.sym} -220 740 0 0 {name=l178 lab=park}
C {lab_pin.sym} -180 770 0 1 {name=l179 lab=VOCM}
C {lab_pin.sym} -180 740 0 1 {name=l180 lab=VSS}
T {far plate to VOCM, 2.0k worst at ss 0C, only sees VOCM} -160 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 880 0 0 {name=M42 l=0.25u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 850 0 1 {name=l181 lab=far_p}
C {lab_pin.sym} -220 880 0 0 {name=l182 lab=park_b}
C {lab_pin.sym} -180 910 0 1 {name=l183 lab=VOCM}
C {lab_pin.sym} -180 880 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} -200 1020 0 0 {name=C15 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -200 990 0 1 {name=l185 lab=far_p}
C {lab_pin.sym} -200 1050 0 1 {name=l186 lab=VSS}
T {far plate wire} -180 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 1160 0 0 {name=C16 model=cap_cmim w=31.62e-6 l=31.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 1130 0 1 {name=l187 lab=OUTN}
C {lab_pin.sym} -200 1190 0 1 {name=l188 lab=VSS}
T {C_O, 1.5 pF, keeps the OTA load nearly the same in every phase} -180 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 1300 0 0 {name=C17 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} -200 1270 0 1 {name=l189 lab=OUTN}
C {lab_pin.sym} -200 1330 0 1 {name=l190 lab=VSS}
T {output wire} -180 1290 0 0 0.2 0.2 {}

T {negative summing node} 400 360 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 460 0 0 {name=R2 w=4e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 430 0 1 {name=l191 lab=SENN}
C {lab_pin.sym} 400 490 0 1 {name=l192 lab=SN}
T {matches the other stator entry} 420 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l193 lab=SN}
C {lab_pin.sym} 380 600 0 0 {name=l194 lab=reset}
C {lab_pin.sym} 420 630 0 1 {name=l195 lab=VICM}
C {lab_pin.sym} 420 600 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 740 0 0 {name=M44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 710 0 1 {name=l197 lab=free_n}
C {lab_pin.sym} 380 740 0 0 {name=l198 lab=sample}
C {lab_pin.sym} 420 770 0 1 {name=l199 lab=SN}
C {lab_pin.sym} 420 740 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 1 {name=l201 lab=SN}
C {lab_pin.sym} 380 880 0 0 {name=l202 lab=sample_b}
C {lab_pin.sym} 420 910 0 1 {name=l203 lab=SN}
C {lab_pin.sym} 420 880 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1020 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=l205 lab=free_n}
C {lab_pin.sym} 380 1020 0 0 {name=l206 lab=reset}
C {lab_pin.sym} 420 1050 0 1 {name=l207 lab=VICM}
C {lab_pin.sym} 420 1020 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1160 0 0 {name=C20 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1130 0 1 {name=l209 lab=SN}
C {lab_pin.sym} 400 1190 0 1 {name=l210 lab=far_n}
C {sg13g2_pr/cap_cmim.sym} 400 1300 0 0 {name=C21 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1270 0 1 {name=l211 lab=free_n}
C {lab_pin.sym} 400 1330 0 1 {name=l212 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 400 1440 0 0 {name=C22 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1410 0 1 {name=l213 lab=SN}
C {lab_pin.sym} 400 1470 0 1 {name=l214 lab=cref_drive}
C {sg13g2_pr/cap_cpara.sym} 400 1580 0 0 {name=C23 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 400 1550 0 1 {name=l215 lab=SN}
C {lab_pin.sym} 400 1610 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1700 0 0 {name=C24 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 1670 0 1 {name=l217 lab=free_n}
C {lab_pin.sym} 400 1730 0 1 {name=l218 lab=VSS}

T {negative far plate} 1000 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 460 0 0 {name=M47 l=0.25u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l219 lab=far_n}
C {lab_pin.sym} 980 460 0 0 {name=l220 lab=transfer}
C {lab_pin.sym} 1020 490 0 1 {name=l221 lab=OUTP}
C {lab_pin.sym} 1020 460 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M48 l=0.25u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l223 lab=far_n}
C {lab_pin.sym} 980 600 0 0 {name=l224 lab=transfer_b}
C {lab_pin.sym} 1020 630 0 1 {name=l225 lab=OUTP}
C {lab_pin.sym} 1020 600 0 1 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 740 0 0 {name=M49 l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 710 0 1 {name=l227 lab=far_n}
C {lab_pin.sym} 980 740 0 0 {name=l228 lab=park}
C {lab_pin.sym} 1020 770 0 1 {name=l229 lab=VOCM}
C {lab_pin.sym} 1020 740 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 880 0 0 {name=M50 l=0.25u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 850 0 1 {name=l231 lab=far_n}
C {lab_pin.sym} 980 880 0 0 {name=l232 lab=park_b}
C {lab_pin.sym} 1020 910 0 1 {name=l233 lab=VOCM}
C {lab_pin.sym} 1020 880 0 1 {name=l234 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1000 1020 0 0 {name=C25 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 990 0 1 {name=l235 lab=far_n}
C {lab_pin.sym} 1000 1050 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 1160 0 0 {name=C26 model=cap_cmim w=31.62e-6 l=31.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1130 0 1 {name=l237 lab=OUTP}
C {lab_pin.sym} 1000 1190 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 1300 0 0 {name=C27 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 1 {name=l239 lab=OUTP}
C {lab_pin.sym} 1000 1330 0 1 {name=l240 lab=VSS}

T {Output short} 1600 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 460 0 0 {name=M51 l=0.25u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l241 lab=OUTP}
C {lab_pin.sym} 1580 460 0 0 {name=l242 lab=reset}
C {lab_pin.sym} 1620 490 0 1 {name=l243 lab=OUTN}
C {lab_pin.sym} 1620 460 0 1 {name=l244 lab=VSS}
T {below 1k over VOCM +- 0.37 V at ss 0C} 1640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M52 l=0.25u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l245 lab=OUTP}
C {lab_pin.sym} 1580 600 0 0 {name=l246 lab=reset_b}
C {lab_pin.sym} 1620 630 0 1 {name=l247 lab=OUTN}
C {lab_pin.sym} 1620 600 0 1 {name=l248 lab=VDD}
