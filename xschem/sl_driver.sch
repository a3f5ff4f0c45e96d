v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Junction areas: as and ad stay 0, so the kit subcircuits fill them in from z1 and z2.} 0 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=KEY}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=KEYEN}
C {devices/opin.sym} -400 -140 0 0 {name=p3 lab=SL}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=SLB}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=VSS}

T {KEYEN COMPLEMENT} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPE w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, t_hold ends when this output rises} 0 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=KEYEN}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 lab=KEYENB}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNE w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 300 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=l5 lab=KEYENB}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 lab=KEYEN}
C {devices/lab_pin.sym} 320 230 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 0 {name=l8 lab=VSS}

T {KEY LATCH, INPUT CLOCKED INVERTER OPEN WHILE KEYEN IS HIGH} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum stack, KB carries only two gates} 0 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l10 lab=KEY}
C {devices/lab_pin.sym} 20 630 0 0 {name=l11 lab=PI}
C {devices/lab_pin.sym} 20 600 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPIC w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l13 lab=PI}
C {devices/lab_pin.sym} 280 600 0 0 {name=l14 lab=KEYENB}
C {devices/lab_pin.sym} 320 630 0 0 {name=l15 lab=KB}
C {devices/lab_pin.sym} 320 600 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNIC w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 600 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l17 lab=KB}
C {devices/lab_pin.sym} 580 600 0 0 {name=l18 lab=KEYEN}
C {devices/lab_pin.sym} 620 630 0 0 {name=l19 lab=NI}
C {devices/lab_pin.sym} 620 600 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNI w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l21 lab=NI}
C {devices/lab_pin.sym} 880 600 0 0 {name=l22 lab=KEY}
C {devices/lab_pin.sym} 920 630 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 0 {name=l24 lab=VSS}

T {KEY LATCH, FORWARD INVERTER} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 0 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l26 lab=KB}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l27 lab=K}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNF w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 300 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 970 0 0 {name=l29 lab=K}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l30 lab=KB}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l32 lab=VSS}

T {KEY LATCH, FEEDBACK CLOCKED INVERTER CLOSED WHILE KEYEN IS LOW} 0 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, it only holds KB} 0 1460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l34 lab=K}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l35 lab=PB}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MPBC w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l37 lab=PB}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l38 lab=KEYEN}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l39 lab=KB}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MNBC w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 600 1460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l41 lab=KB}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l42 lab=KEYENB}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l43 lab=NB}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MNB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l45 lab=NB}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l46 lab=K}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l48 lab=VSS}

T {SL DRIVER FROM KB} 0 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPS w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 10 fF of line, off the cycle's path} 0 1860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l50 lab=KB}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l51 lab=SL}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MNS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 300 1860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l53 lab=SL}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l54 lab=KB}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l56 lab=VSS}

T {SLB DRIVER FROM K} 0 2000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPR w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as the SL driver} 0 2260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l58 lab=K}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l59 lab=SLB}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=MNR w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 300 2260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 2170 0 0 {name=l61 lab=SLB}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l62 lab=K}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l64 lab=VSS}
