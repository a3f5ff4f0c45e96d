v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Junction areas: as and ad stay 0, so the kit subcircuits fill them in from z1 and z2.} 0 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=MLOUT}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=LATCH}
C {devices/opin.sym} -400 -140 0 0 {name=p3 lab=MATCH}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=VSS}

T {LATCH COMPLEMENT} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPL w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sets the opening edge of the input PMOS} 0 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=LATCH}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 lab=LATCHB}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNL w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 300 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=l5 lab=LATCHB}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 lab=LATCH}
C {devices/lab_pin.sym} 320 230 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 0 {name=l8 lab=VSS}

T {MLOUT INVERTER} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {light load on MLOUT} 0 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l10 lab=MLOUT}
C {devices/lab_pin.sym} 20 630 0 0 {name=l11 lab=MLB}
C {devices/lab_pin.sym} 20 600 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNA w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 300 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 570 0 0 {name=l13 lab=MLB}
C {devices/lab_pin.sym} 280 600 0 0 {name=l14 lab=MLOUT}
C {devices/lab_pin.sym} 320 630 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 600 0 0 {name=l16 lab=VSS}

T {INPUT CLOCKED INVERTER, OPEN WHILE LATCH IS HIGH} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPI w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked pair, drives Q and the output gates} 0 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l18 lab=MLB}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l19 lab=PI}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPIC w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l21 lab=PI}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l22 lab=LATCHB}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l23 lab=Q}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNIC w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 600 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 970 0 0 {name=l25 lab=Q}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l26 lab=LATCH}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l27 lab=NI}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MNI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 0 {name=l29 lab=NI}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l30 lab=MLB}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l32 lab=VSS}

T {FORWARD INVERTER} 0 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {only drives the feedback gates} 0 1460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l34 lab=Q}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l35 lab=QB}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MNF w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 300 1460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l37 lab=QB}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l38 lab=Q}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l40 lab=VSS}

T {FEEDBACK CLOCKED INVERTER, CLOSED WHILE LATCH IS LOW} 0 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, it only holds Q} 0 1860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l42 lab=QB}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l43 lab=PB}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MPBC w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l45 lab=PB}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l46 lab=LATCH}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l47 lab=Q}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MNBC w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 600 1860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l49 lab=Q}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l50 lab=LATCHB}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l51 lab=NB}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MNB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l53 lab=NB}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l54 lab=QB}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l56 lab=VSS}

T {OUTPUT DRIVER} 0 2000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPO w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 fF pin load} 0 2260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l58 lab=Q}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l59 lab=MATCH}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=MNO w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 300 2260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 2170 0 0 {name=l61 lab=MATCH}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l62 lab=Q}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l64 lab=VSS}
