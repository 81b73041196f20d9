v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor common-mode feedback} -1200 -760 0 0 0.5 0.5 {}
C {iopin.sym} -1200 -680 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -650 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -620 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -1200 -590 0 0 {name=p4 lab=OUTN}
C {opin.sym} -1200 -560 0 0 {name=p5 lab=VCMFB}
C {ipin.sym} -1200 -530 0 0 {name=p6 lab=VOCM}
C {ipin.sym} -1200 -500 0 0 {name=p7 lab=VCMB}
C {ipin.sym} -1200 -470 0 0 {name=p8 lab=RST}
C {ipin.sym} -1200 -440 0 0 {name=p9 lab=SMP}
C {ipin.sym} -1200 -410 0 0 {name=p10 lab=XFER}
C {ipin.sym} -1200 -380 0 0 {name=p11 lab=INIT}
T {SMP is not used here. Cs shares its charge with Cc while RST is high and is refreshed while XFER is high,} -1200 -300 0 0 0.2 0.2 {}
T {so no CMFB switch moves during XFER before the T/H samples. In INIT the sense switches open, VCMFB goes to VCMB} -1200 -280 0 0 0.2 0.2 {}
T {and the output plates of Cc and Cs go to VOCM, so both hold their nominal charge without loading VOCM with} -1200 -260 0 0 0.2 0.2 {}
T {the OTA current. The preset switches open one inverter delay before the sense switches close.} -1200 -240 0 0 0.2 0.2 {}

T {RST buffers} -800 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -820 -100 0 0 {name=l2 lab=RST}
C {lab_pin.sym} -780 -70 0 1 {name=l3 lab=share_b0}
C {lab_pin.sym} -780 -100 0 1 {name=l4 lab=VDD}
T {small load on the sequencer wire} -760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -30 0 1 {name=l5 lab=share_b0}
C {lab_pin.sym} -820 0 0 0 {name=l6 lab=RST}
C {lab_pin.sym} -780 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -780 0 0 1 {name=l8 lab=VSS}
T {small load on the sequencer wire} -760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 140 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 110 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -820 140 0 0 {name=l10 lab=share_b0}
C {lab_pin.sym} -780 170 0 1 {name=l11 lab=share}
C {lab_pin.sym} -780 140 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 240 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 210 0 1 {name=l13 lab=share}
C {lab_pin.sym} -820 240 0 0 {name=l14 lab=share_b0}
C {lab_pin.sym} -780 270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -780 240 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 380 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 350 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -820 380 0 0 {name=l18 lab=share}
C {lab_pin.sym} -780 410 0 1 {name=l19 lab=share_b}
C {lab_pin.sym} -780 380 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 480 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 450 0 1 {name=l21 lab=share_b}
C {lab_pin.sym} -820 480 0 0 {name=l22 lab=share}
C {lab_pin.sym} -780 510 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -780 480 0 1 {name=l24 lab=VSS}

T {XFER buffers} -400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -420 -100 0 0 {name=l26 lab=XFER}
C {lab_pin.sym} -380 -70 0 1 {name=l27 lab=refresh_b0}
C {lab_pin.sym} -380 -100 0 1 {name=l28 lab=VDD}
T {small load on the sequencer wire} -360 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l29 lab=refresh_b0}
C {lab_pin.sym} -420 0 0 0 {name=l30 lab=XFER}
C {lab_pin.sym} -380 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -380 0 0 1 {name=l32 lab=VSS}
T {small load on the sequencer wire} -360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 140 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 110 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -420 140 0 0 {name=l34 lab=refresh_b0}
C {lab_pin.sym} -380 170 0 1 {name=l35 lab=refresh}
C {lab_pin.sym} -380 140 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 240 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 210 0 1 {name=l37 lab=refresh}
C {lab_pin.sym} -420 240 0 0 {name=l38 lab=refresh_b0}
C {lab_pin.sym} -380 270 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -380 240 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 380 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 350 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -420 380 0 0 {name=l42 lab=refresh}
C {lab_pin.sym} -380 410 0 1 {name=l43 lab=refresh_b}
C {lab_pin.sym} -380 380 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 480 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 450 0 1 {name=l45 lab=refresh_b}
C {lab_pin.sym} -420 480 0 0 {name=l46 lab=refresh}
C {lab_pin.sym} -380 510 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} -380 480 0 1 {name=l48 lab=VSS}

T {INIT buffers} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l50 lab=INIT}
C {lab_pin.sym} 20 -70 0 1 {name=l51 lab=preset_b0}
C {lab_pin.sym} 20 -100 0 1 {name=l52 lab=VDD}
T {small load on the sequencer wire} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l53 lab=preset_b0}
C {lab_pin.sym} -20 0 0 0 {name=l54 lab=INIT}
C {lab_pin.sym} 20 30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l56 lab=VSS}
T {small load on the sequencer wire} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 140 0 0 {name=l58 lab=preset_b0}
C {lab_pin.sym} 20 170 0 1 {name=l59 lab=preset}
C {lab_pin.sym} 20 140 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l61 lab=preset}
C {lab_pin.sym} -20 240 0 0 {name=l62 lab=preset_b0}
C {lab_pin.sym} 20 270 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 380 0 0 {name=l66 lab=preset}
C {lab_pin.sym} 20 410 0 1 {name=l67 lab=preset_b}
C {lab_pin.sym} 20 380 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l69 lab=preset_b}
C {lab_pin.sym} -20 480 0 0 {name=l70 lab=preset}
C {lab_pin.sym} 20 510 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l72 lab=VSS}

T {positive output} 400 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M19 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} 380 700 0 0 {name=l74 lab=preset_b}
C {lab_pin.sym} 420 730 0 1 {name=l75 lab=plate_p}
C {lab_pin.sym} 420 700 0 1 {name=l76 lab=VSS}
T {sense switch, open only in INIT, 0.8k at tt, 2.5k worst at ss 0C} 440 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 840 0 0 {name=M20 l=0.25u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l77 lab=OUTP}
C {lab_pin.sym} 380 840 0 0 {name=l78 lab=preset}
C {lab_pin.sym} 420 870 0 1 {name=l79 lab=plate_p}
C {lab_pin.sym} 420 840 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 980 0 0 {name=M21 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 950 0 1 {name=l81 lab=plate_p}
C {lab_pin.sym} 380 980 0 0 {name=l82 lab=preset}
C {lab_pin.sym} 420 1010 0 1 {name=l83 lab=VOCM}
C {lab_pin.sym} 420 980 0 1 {name=l84 lab=VSS}
T {holds the Cc and Cs plates at VOCM in INIT} 440 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1120 0 0 {name=M22 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1090 0 1 {name=l85 lab=plate_p}
C {lab_pin.sym} 380 1120 0 0 {name=l86 lab=preset_b}
C {lab_pin.sym} 420 1150 0 1 {name=l87 lab=VOCM}
C {lab_pin.sym} 420 1120 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 400 1260 0 0 {name=C1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1230 0 1 {name=l89 lab=VCMFB}
C {lab_pin.sym} 400 1290 0 1 {name=l90 lab=plate_p}
T {Cc, 0.25 pF, senses the output} 420 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1400 0 0 {name=C2 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 1 {name=l91 lab=sense_p}
C {lab_pin.sym} 400 1430 0 1 {name=l92 lab=hold_p}
T {Cs, 0.5 pF, twice Cc so that one share removes two thirds of the CM error left by the start count} 420 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1540 0 0 {name=M23 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1510 0 1 {name=l93 lab=sense_p}
C {lab_pin.sym} 380 1540 0 0 {name=l94 lab=share}
C {lab_pin.sym} 420 1570 0 1 {name=l95 lab=plate_p}
C {lab_pin.sym} 420 1540 0 1 {name=l96 lab=VSS}
T {small L 0.25u transmission gate, 25k worst at ss 0C, because its injection shifts the output common mode} 440 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1680 0 0 {name=M24 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1650 0 1 {name=l97 lab=sense_p}
C {lab_pin.sym} 380 1680 0 0 {name=l98 lab=share_b}
C {lab_pin.sym} 420 1710 0 1 {name=l99 lab=plate_p}
C {lab_pin.sym} 420 1680 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1820 0 0 {name=M25 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1790 0 1 {name=l101 lab=hold_p}
C {lab_pin.sym} 380 1820 0 0 {name=l102 lab=share}
C {lab_pin.sym} 420 1850 0 1 {name=l103 lab=VCMFB}
C {lab_pin.sym} 420 1820 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1960 0 0 {name=M26 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1930 0 1 {name=l105 lab=hold_p}
C {lab_pin.sym} 380 1960 0 0 {name=l106 lab=share_b}
C {lab_pin.sym} 420 1990 0 1 {name=l107 lab=VCMFB}
C {lab_pin.sym} 420 1960 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=M27 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l109 lab=sense_p}
C {lab_pin.sym} 380 2100 0 0 {name=l110 lab=refresh}
C {lab_pin.sym} 420 2130 0 1 {name=l111 lab=VOCM}
C {lab_pin.sym} 420 2100 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2240 0 0 {name=M28 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2210 0 1 {name=l113 lab=sense_p}
C {lab_pin.sym} 380 2240 0 0 {name=l114 lab=refresh_b}
C {lab_pin.sym} 420 2270 0 1 {name=l115 lab=VOCM}
C {lab_pin.sym} 420 2240 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2380 0 0 {name=M29 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2350 0 1 {name=l117 lab=hold_p}
C {lab_pin.sym} 380 2380 0 0 {name=l118 lab=refresh}
C {lab_pin.sym} 420 2410 0 1 {name=l119 lab=VCMB}
C {lab_pin.sym} 420 2380 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2520 0 0 {name=M30 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2490 0 1 {name=l121 lab=hold_p}
C {lab_pin.sym} 380 2520 0 0 {name=l122 lab=refresh_b}
C {lab_pin.sym} 420 2550 0 1 {name=l123 lab=VCMB}
C {lab_pin.sym} 420 2520 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 400 2660 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 2630 0 1 {name=l125 lab=sense_p}
C {lab_pin.sym} 400 2690 0 1 {name=l126 lab=VSS}
T {Cs plate wires} 420 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2780 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 2750 0 1 {name=l127 lab=hold_p}
C {lab_pin.sym} 400 2810 0 1 {name=l128 lab=VSS}

T {negative output} 1000 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=M31 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l129 lab=OUTN}
C {lab_pin.sym} 980 700 0 0 {name=l130 lab=preset_b}
C {lab_pin.sym} 1020 730 0 1 {name=l131 lab=plate_n}
C {lab_pin.sym} 1020 700 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 840 0 0 {name=M32 l=0.25u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l133 lab=OUTN}
C {lab_pin.sym} 980 840 0 0 {name=l134 lab=preset}
C {lab_pin.sym} 1020 870 0 1 {name=l135 lab=plate_n}
C {lab_pin.sym} 1020 840 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 980 0 0 {name=M33 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 950 0 1 {name=l137 lab=plate_n}
C {lab_pin.sym} 980 980 0 0 {name=l138 lab=preset}
C {lab_pin.sym} 1020 1010 0 1 {name=l139 lab=VOCM}
C {lab_pin.sym} 1020 980 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1120 0 0 {name=M34 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1090 0 1 {name=l141 lab=plate_n}
C {lab_pin.sym} 980 1120 0 0 {name=l142 lab=preset_b}
C {lab_pin.sym} 1020 1150 0 1 {name=l143 lab=VOCM}
C {lab_pin.sym} 1020 1120 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1000 1260 0 0 {name=C5 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1230 0 1 {name=l145 lab=VCMFB}
C {lab_pin.sym} 1000 1290 0 1 {name=l146 lab=plate_n}
C {sg13g2_pr/cap_cmim.sym} 1000 1400 0 0 {name=C6 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 1 {name=l147 lab=sense_n}
C {lab_pin.sym} 1000 1430 0 1 {name=l148 lab=hold_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1540 0 0 {name=M35 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1510 0 1 {name=l149 lab=sense_n}
C {lab_pin.sym} 980 1540 0 0 {name=l150 lab=share}
C {lab_pin.sym} 1020 1570 0 1 {name=l151 lab=plate_n}
C {lab_pin.sym} 1020 1540 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1680 0 0 {name=M36 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1650 0 1 {name=l153 lab=sense_n}
C {lab_pin.sym} 980 1680 0 0 {name=l154 lab=share_b}
C {lab_pin.sym} 1020 1710 0 1 {name=l155 lab=plate_n}
C {lab_pin.sym} 1020 1680 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1820 0 0 {name=M37 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1790 0 1 {name=l157 lab=hold_n}
C {lab_pin.sym} 980 1820 0 0 {name=l158 lab=share}
C {lab_pin.sym} 1020 1850 0 1 {name=l159 lab=VCMFB}
C {lab_pin.sym} 1020 1820 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1960 0 0 {name=M38 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1930 0 1 {name=l161 lab=hold_n}
C {lab_pin.sym} 980 1960 0 0 {name=l162 lab=share_b}
C {lab_pin.sym} 1020 1990 0 1 {name=l163 lab=VCMFB}
C {lab_pin.sym} 1020 1960 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=M39 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l165 lab=sense_n}
C {lab_pin.sym} 980 2100 0 0 {name=l166 lab=refresh}
C {lab_pin.sym} 1020 2130 0 1 {name=l167 lab=VOCM}
C {lab_pin.sym} 1020 2100 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2240 0 0 {name=M40 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2210 0 1 {name=l169 lab=sense_n}
C {lab_pin.sym} 980 2240 0 0 {name=l170 lab=refresh_b}
C {lab_pin.sym} 1020 2270 0 1 {name=l171 lab=VOCM}
C {lab_pin.sym} 1020 2240 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2380 0 0 {name=M41 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2350 0 1 {name=l173 lab=hold_n}
C {lab_pin.sym} 980 2380 0 0 {name=l174 lab=refresh}
C {lab_pin.sym} 1020 2410 0 1 {name=l175 lab=VCMB}
C {lab_pin.sym} 1020 2380 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2520 0 0 {name=M42 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2490 0 1 {name=l177 lab=hold_n}
C {lab_pin.sym} 980 2520 0 0 {name=l178 lab=refresh_b}
C {lab_pin.sym} 1020 2550 0 1 {name=l179 lab=VCMB}
C {lab_pin.sym} 1020 2520 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1000 2660 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 2630 0 1 {name=l181 lab=sense_n}
C {lab_pin.sym} 1000 2690 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 2780 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 2750 0 1 {name=l183 lab=hold_n}
C {lab_pin.sym} 1000 2810 0 1 {name=l184 lab=VSS}

T {Preset} 1600 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=M43 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l185 lab=VCMFB}
C {lab_pin.sym} 1580 700 0 0 {name=l186 lab=preset}
C {lab_pin.sym} 1620 730 0 1 {name=l187 lab=VCMB}
C {lab_pin.sym} 1620 700 0 1 {name=l188 lab=VSS}
T {ties VCMFB to VCMB during the start count} 1640 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 840 0 0 {name=M44 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l189 lab=VCMFB}
C {lab_pin.sym} 1580 840 0 0 {name=l190 lab=preset_b}
C {lab_pin.sym} 1620 870 0 1 {name=l191 lab=VCMB}
C {lab_pin.sym} 1620 840 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1600 980 0 0 {name=C9 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1600 950 0 1 {name=l193 lab=VCMFB}
C {lab_pin.sym} 1600 1010 0 1 {name=l194 lab=VSS}
T {VCMFB wire to the OTA} 1620 970 0 0 0.2 0.2 {}
