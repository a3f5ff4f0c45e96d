v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {as and ad are left at 0, the kit subcircuits derive junction areas from z1 and z2.} 0 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=KEYEN}
C {devices/opin.sym} -400 -170 0 0 {name=p2 lab=SL}
C {devices/opin.sym} -400 -140 0 0 {name=p3 lab=SLB}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=T}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=TB}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=VSS}
T {KEYEN COMPLEMENT, FOR THE TOGGLE LATCH ALONE} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPE w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=KEYEN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=KEYENB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNE w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=KEYENB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=KEYEN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {TOGGLE LATCH, OPEN WHILE KEYEN IS LOW, T TAKES THE INVERSE OF SL} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPT w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, off the timed path} 0 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=XTP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=SL}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=T}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPTC w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l14 lab=KEYEN}
C {devices/lab_pin.sym} 320 430 0 0 {name=l15 lab=XTP}
C {devices/lab_pin.sym} 320 400 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNTC w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l17 lab=T}
C {devices/lab_pin.sym} 580 400 0 0 {name=l18 lab=KEYENB}
C {devices/lab_pin.sym} 620 430 0 0 {name=l19 lab=XTN}
C {devices/lab_pin.sym} 620 400 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNT w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l21 lab=XTN}
C {devices/lab_pin.sym} 880 400 0 0 {name=l22 lab=SL}
C {devices/lab_pin.sym} 920 430 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPTF w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the compare, the feedback and one input gate} 1200 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l26 lab=T}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l27 lab=TB}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNTF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l29 lab=TB}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l30 lab=T}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPTB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds T while KEYEN is high} 1800 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l33 lab=XTBP}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l34 lab=TB}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l35 lab=T}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MPTBC w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l38 lab=KEYENB}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l39 lab=XTBP}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MNTBC w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l41 lab=T}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l42 lab=KEYEN}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l43 lab=XTBN}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=MNTB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l45 lab=XTBN}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l46 lab=TB}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l48 lab=VSS}
T {INPUT GATES, OPEN WHILE KEYEN IS HIGH} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPSS w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 lab=KEYEN}
C {devices/lab_pin.sym} 20 830 0 0 {name=l51 lab=SET_N}
C {devices/lab_pin.sym} 20 800 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MPST w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 280 800 0 0 {name=l54 lab=T}
C {devices/lab_pin.sym} 320 830 0 0 {name=l55 lab=SET_N}
C {devices/lab_pin.sym} 320 800 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNSS w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {KEYEN rising pulls SET_N or RESET_N down at once} 600 860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 770 0 0 {name=l57 lab=SET_N}
C {devices/lab_pin.sym} 580 800 0 0 {name=l58 lab=KEYEN}
C {devices/lab_pin.sym} 620 830 0 0 {name=l59 lab=XS}
C {devices/lab_pin.sym} 620 800 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNST w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l61 lab=XS}
C {devices/lab_pin.sym} 880 800 0 0 {name=l62 lab=T}
C {devices/lab_pin.sym} 920 830 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPRS w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l66 lab=KEYEN}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l67 lab=RESET_N}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MPRT w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l70 lab=TB}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l71 lab=RESET_N}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MNRS w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l73 lab=RESET_N}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l74 lab=KEYEN}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l75 lab=XR}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MNRT w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l77 lab=XR}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l78 lab=TB}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l80 lab=VSS}
T {LINE LATCH, TWO CROSS-COUPLED NAND GATES THAT DRIVE THE LINES} 0 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPSA w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {eight gates and 4.8 fF of wire} 0 1260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l82 lab=SET_N}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l83 lab=SL}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MPSB w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds SL high} 300 1260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l86 lab=SLB}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l87 lab=SL}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNSA w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two in series} 600 1260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l89 lab=SL}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l90 lab=SET_N}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l91 lab=XSL}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MNSB w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l93 lab=XSL}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l94 lab=SLB}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPRA w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as SL} 1200 1260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l98 lab=RESET_N}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l99 lab=SLB}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPRB w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l102 lab=SL}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l103 lab=SLB}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MNRA w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l105 lab=SLB}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l106 lab=RESET_N}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l107 lab=XSLB}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MNRB w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l109 lab=XSLB}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l110 lab=SL}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l112 lab=VSS}
