v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Track-and-hold} -600 -560 0 0 0.5 0.5 {}
C {iopin.sym} -600 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -450 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -400 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -370 0 0 {name=p4 lab=INN}
C {opin.sym} -480 -400 0 0 {name=p5 lab=OUTP}
C {opin.sym} -480 -370 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -600 -320 0 0 {name=p7 lab=TRK}

T {phase buffers} -600 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -180 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -210 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -580 -180 0 0 {name=l2 lab=TRK}
C {lab_pin.sym} -540 -150 0 1 {name=l3 lab=track_b0}
C {lab_pin.sym} -540 -180 0 1 {name=l4 lab=VDD}
T {small input load on the TRK wire} -520 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -60 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -90 0 1 {name=l5 lab=track_b0}
C {lab_pin.sym} -580 -60 0 0 {name=l6 lab=TRK}
C {lab_pin.sym} -540 -30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -540 -60 0 1 {name=l8 lab=VSS}
T {small input load on the TRK wire} -520 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 60 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -580 60 0 0 {name=l10 lab=track_b0}
C {lab_pin.sym} -540 90 0 1 {name=l11 lab=track}
C {lab_pin.sym} -540 60 0 1 {name=l12 lab=VDD}
T {drives about 0.1 pF of switch gates in 0.2 ns} -520 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 180 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 150 0 1 {name=l13 lab=track}
C {lab_pin.sym} -580 180 0 0 {name=l14 lab=track_b0}
C {lab_pin.sym} -540 210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -540 180 0 1 {name=l16 lab=VSS}
T {drives about 0.1 pF of switch gates in 0.2 ns} -520 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 300 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -580 300 0 0 {name=l18 lab=track}
C {lab_pin.sym} -540 330 0 1 {name=l19 lab=track_b}
C {lab_pin.sym} -540 300 0 1 {name=l20 lab=VDD}
T {same drive as M3} -520 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 420 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 390 0 1 {name=l21 lab=track_b}
C {lab_pin.sym} -580 420 0 0 {name=l22 lab=track}
C {lab_pin.sym} -540 450 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -540 420 0 1 {name=l24 lab=VSS}
T {same drive as M4} -520 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 540 0 0 {name=M15 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 510 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -580 540 0 0 {name=l66 lab=track_b}
C {lab_pin.sym} -540 570 0 1 {name=l67 lab=track_late}
C {lab_pin.sym} -540 540 0 1 {name=l68 lab=VDD}
T {falls after track_b has opened the main pMOS, so the pMOS dummies take their charge from the hold side} -520 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 660 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 630 0 1 {name=l69 lab=track_late}
C {lab_pin.sym} -580 660 0 0 {name=l70 lab=track_b}
C {lab_pin.sym} -540 690 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} -540 660 0 1 {name=l72 lab=VSS}
T {same drive as M6} -520 650 0 0 0.2 0.2 {}

T {positive side} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=M7 l=0.25u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l25 lab=INP}
C {lab_pin.sym} -20 -180 0 0 {name=l26 lab=track}
C {lab_pin.sym} 20 -150 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 20 -180 0 1 {name=l28 lab=VSS}
T {L 0.25u has the lowest on-resistance per gate area at ss 0C; 1.6k worst with M8} 40 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M8 l=0.25u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l29 lab=INP}
C {lab_pin.sym} -20 -60 0 0 {name=l30 lab=track_b}
C {lab_pin.sym} 20 -30 0 1 {name=l31 lab=OUTP}
C {lab_pin.sym} 20 -60 0 1 {name=l32 lab=VDD}
T {twice M7 because the pMOS limits the dead zone near VDD/2} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M9 l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} -20 60 0 0 {name=l34 lab=track_b}
C {lab_pin.sym} 20 90 0 1 {name=l35 lab=OUTP}
C {lab_pin.sym} 20 60 0 1 {name=l36 lab=VSS}
T {dummy, half of M7, takes back its hold-side charge} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M10 l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l37 lab=OUTP}
C {lab_pin.sym} -20 180 0 0 {name=l38 lab=track_late}
C {lab_pin.sym} 20 210 0 1 {name=l39 lab=OUTP}
C {lab_pin.sym} 20 180 0 1 {name=l40 lab=VDD}
T {dummy, half of M8, on track_late} 40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=C1 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} 0 350 0 1 {name=l42 lab=VSS}
T {0.5 pF, with the 1.5 pF load 2.0 pF, small for slew in the estimate; kT/C near 70 uV differential at 85C} 20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l43 lab=OUTP}
C {lab_pin.sym} 0 470 0 1 {name=l44 lab=VSS}
T {estimated hold node wiring} 20 430 0 0 0.2 0.2 {}

T {negative side} 600 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=M11 l=0.25u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l45 lab=INN}
C {lab_pin.sym} 580 -180 0 0 {name=l46 lab=track}
C {lab_pin.sym} 620 -150 0 1 {name=l47 lab=OUTN}
C {lab_pin.sym} 620 -180 0 1 {name=l48 lab=VSS}
T {matches M7} 640 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M12 l=0.25u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l49 lab=INN}
C {lab_pin.sym} 580 -60 0 0 {name=l50 lab=track_b}
C {lab_pin.sym} 620 -30 0 1 {name=l51 lab=OUTN}
C {lab_pin.sym} 620 -60 0 1 {name=l52 lab=VDD}
T {matches M8} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M13 l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l53 lab=OUTN}
C {lab_pin.sym} 580 60 0 0 {name=l54 lab=track_b}
C {lab_pin.sym} 620 90 0 1 {name=l55 lab=OUTN}
C {lab_pin.sym} 620 60 0 1 {name=l56 lab=VSS}
T {matches M9} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 180 0 0 {name=M14 l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=l57 lab=OUTN}
C {lab_pin.sym} 580 180 0 0 {name=l58 lab=track_late}
C {lab_pin.sym} 620 210 0 1 {name=l59 lab=OUTN}
C {lab_pin.sym} 620 180 0 1 {name=l60 lab=VDD}
T {matches M10} 640 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 320 0 0 {name=C3 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 290 0 1 {name=l61 lab=OUTN}
C {lab_pin.sym} 600 350 0 1 {name=l62 lab=VSS}
T {matches C1} 620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 440 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 410 0 1 {name=l63 lab=OUTN}
C {lab_pin.sym} 600 470 0 1 {name=l64 lab=VSS}
T {matches C2} 620 430 0 0 0.2 0.2 {}
