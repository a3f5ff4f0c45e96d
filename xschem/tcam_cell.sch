v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Junction areas: as and ad stay 0, so the kit subcircuits fill them in from z1 and z2.} 0 -300 0 0 0.3 0.3 {}
T {LATCH 0 (Q0)} 0 -200 0 0 0.3 0.3 {}
T {LATCH 1 (Q1)} 1200 -200 0 0 0.3 0.3 {}
T {COMPARE STACKS} 2400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=ML}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=SL}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=SLB}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=BL0}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=BL0B}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=BL1}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=BL1B}
C {devices/ipin.sym} -400 10 0 0 {name=p8 lab=WL}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 70 0 0 {name=p10 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum pull-up, so the access device wins a write} 0 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=Q0B}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=Q0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=Q0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=Q0B}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP0B w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=Q0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=Q0B}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN0B w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=Q0B}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=Q0}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MA0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twice the pull-up width for write margin} 800 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=BL0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=WL}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=Q0}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MA0B w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=BL0B}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=WL}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=Q0B}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=Q1B}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=Q1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=Q1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=Q1B}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP1B w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=Q1}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 lab=Q1B}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN1B w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=Q1B}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 lab=Q1}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MA1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l41 lab=BL1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 lab=WL}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l43 lab=Q1}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MA1B w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l45 lab=BL1B}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 lab=WL}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l47 lab=Q1B}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MS0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {search device on ML, kept small to limit ML junction load} 2400 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l49 lab=ML}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l50 lab=SLB}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l51 lab=N0}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MD0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data device, same width so one miss sinks the design miss current} 2600 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l53 lab=N0}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l54 lab=Q0}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MS1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l57 lab=ML}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l58 lab=SL}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l59 lab=N1}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MD1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l61 lab=N1}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l62 lab=Q1}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l64 lab=VSS}
